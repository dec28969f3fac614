* Rail segment model
* TopMetal1 line, 2.5 um wide and 139 um long (55.6 squares). rsh_shunt is the
* corner's sheet resistance in ohm per square. The line is metal, which the kit
* has no resistor device for, so a plain resistor with the metal's temperature
* coefficient stands in. It lies outside the macro.
.subckt shunt SUPPLY_END LOAD_END
* R = rsh_shunt x 55.6 x (1 + 3.7e-3 (T - 27))
Rsegment SUPPLY_END LOAD_END r={rsh_shunt*55.6} tc1=3.7e-3
.ends shunt
