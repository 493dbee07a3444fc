* Oscillator: coil, pair, bank, varactor and amplitude control. The coil takes its centre tap from vtank.
.subckt vco outp outn vctrl b0 b1 b2 b3 b4 b5 en hold fast ib vvar vtank vdd vss
xcoil outp outn vtank vss coil_pi
xtank outp outn vtail b0 b1 b2 b3 b4 b5 vdd vss vco_tank
xvaractor outp outn vctrl vvar vdd vss vco_varactor
xaac outp outn vtail en hold fast ib vdd vss aac

* WIRES
* tank to the divide-by-2's couplers, estimated
cw_tank_p outp vss 5f
cw_tank_n outn vss 5f
.ends vco
