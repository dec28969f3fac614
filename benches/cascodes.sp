cascode headroom bench
* Room of each mirror cascode above its saturation voltage, V_DS less V_DSAT, on
* operating points of the whole macro with the phases held, at the lowest and
* highest G and K and at both trim currents, in both modes.
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/measrail.spice"
.include "$ROOT/cells/shunt.spice"
.include "$ROOT/benches/rail.spice"

* The hold that is not sampling floats at DC, so every node gets 1e12 ohm to ground
.option rshunt=1e12

Vanalog vdda 0 {vdd}
Vcore core 0 {vcore}
Xrail core tap_hi tap_lo load rail
Iload load 0 0.5m
Vk2 k2 0 0
Vk1 k1 0 0
Vk0 k0 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vg0 g0 0 0
Ven_ref en_ref 0 {vdd}
Ven_meas en_meas 0 0
Vsel sel_meas 0 0
Vrst_ref rst_ref 0 0
Vrst_meas rst_meas 0 0
Ven_temp en_temp 0 0
Vtemp_tap temp_tap 0 0
Xdut vdda 0 tap_hi tap_lo k2 k1 k0 g2 g1 g0 rst_ref rst_meas en_ref en_meas sel_meas en_temp temp_tap 0 vout
+ measrail
Xadc vout 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1

* Take the logic high level from the supply
* Vectors belong to the plot of their analysis, so the levels and the least
* room are kept as variables, which every later plot sees.
op
set high = "$&v(vdda)"
set least = 1000

* Step the codes, the load and the mode
foreach gain 0 $high
  alter vg2 dc = $gain
  alter vg1 dc = $gain
  alter vg0 dc = $gain
  foreach code 0 $high
    alter vk2 dc = $code
    alter vk1 dc = $code
    alter vk0 dc = $code
    foreach load 0.5m 9.5m
      alter iload dc = $load
      foreach measuring 0 1
        if $measuring = 1
          alter ven_ref dc = 0
          alter ven_meas dc = $high
          alter vsel dc = $high
        else
          alter ven_meas dc = 0
          alter vsel dc = 0
          alter ven_ref dc = $high
        end
        op

        * Print each cascode's room in mV
        let mpc1 = 1000 * @n.xdut.xfront_end.xmirror.xmpc1.nsg13_lv_pmos[vsat]
        let mpc2 = 1000 * @n.xdut.xfront_end.xmirror.xmpc2.nsg13_lv_pmos[vsat]
        let mpc3 = 1000 * @n.xdut.xfront_end.xmirror.xmpc3.nsg13_lv_pmos[vsat]
        let mpcx = 1000 * @n.xdut.xfront_end.xmirror.xmpcx.nsg13_lv_pmos[vsat]
        let mnc1 = 1000 * @n.xdut.xfront_end.xmirror.xmnc1.nsg13_lv_nmos[vsat]
        let mnc2 = 1000 * @n.xdut.xfront_end.xmirror.xmnc2.nsg13_lv_nmos[vsat]
        echo "room at G level $gain, K level $code, load $load, measuring $measuring: MPC1 $&mpc1 MPC2 $&mpc2 MPC3 $&mpc3 MPCX $&mpcx MNC1 $&mnc1 MNC2 $&mnc2 mV"

        * Keep the least room
        let here = mpc1
        if mpc2 < here
          let here = mpc2
        end
        if mpc3 < here
          let here = mpc3
        end
        if mpcx < here
          let here = mpcx
        end
        if mnc1 < here
          let here = mnc1
        end
        if mnc2 < here
          let here = mnc2
        end
        if here < $least
          set least = "$&here"
        end
      end
    end
  end
end
echo "least_room_mv = $least"
.endc
