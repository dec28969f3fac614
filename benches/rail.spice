* Monitored rail and tap network
* The core supply reaches the pad through the package, crosses the shunt to
* the load, and each Kelvin tap reaches the macro through 5 ohm of wire, the
* largest tap resistance that the pin table allows.
.subckt rail CORE_SUPPLY TAP_HI TAP_LO LOAD
* Package and pad decoupling
Rpackage CORE_SUPPLY package 0.2
Lpackage package pad 1n
Cpad pad 0 2n

* Shunt and load decoupling
Xsegment pad LOAD shunt
Cload LOAD 0 0.5n

* Tap wires
Rtap_hi pad TAP_HI 5
Rtap_lo LOAD TAP_LO 5
.ends rail
