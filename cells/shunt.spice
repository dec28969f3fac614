* Rail segment model
* TopMetal1 line, 2.5 um wide and 139 um long as drawn (55.6 squares). rsh_shunt
* is the corner's sheet resistance in ohm per square and dw_shunt_um its line
* width delta. The line is metal, which the kit has no resistor device for, so a
* plain resistor with the metal's temperature coefficient stands in. It lies
* outside the macro.
.subckt shunt SUPPLY_END LOAD_END width_um=2.5 length_um=139
* R = rsh_shunt x L / (W + dw) x (1 + 3.7e-3 (T - 27))
Rsegment SUPPLY_END LOAD_END r={rsh_shunt*length_um/(width_um + dw_shunt_um)} tc1=3.7e-3
.ends shunt
