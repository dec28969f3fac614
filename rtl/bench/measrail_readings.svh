// Conversion pairing of the model benches
// The including bench declares frames and the task report_reading. SC edge 2f
// carries the V_MEAS of frame f and edge 2f + 1 its V_REF.

int conversions = 0;
real vmeas_v;

always @(posedge sc) begin
  conversions++;
  if (conversions % 2 == 0) begin
    vmeas_v = vout;
  end else if (conversions > 1) begin
    report_reading((conversions - 1) / 2, vout, vmeas_v);
    if ((conversions - 1) / 2 == frames) $finish;
  end
end
