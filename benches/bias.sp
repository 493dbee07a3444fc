bias: beta-multiplier bias start-up, output currents, vvar and supply sensitivity

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 1u 0 1.0002u {vdd})
ren ens en 1k

x1 en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta

* LOADS
* Each consumer has its own diode-connected NMOS. The currents are read as the
* drop across 1 k sense resistors, because trap leaves a slowly decaying error
* in the branch current of a zero-volt source on a capacitive node.
rs_aac ib_aac d_aac 1k
rs_div2 ib_div2 d_div2 1k
rs_conv ib_conv d_conv 1k
rs_buf ib_buf d_buf 1k
rs_cp iref_cp d_cp 1k
xd_aac d_aac d_aac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_div2 d_div2 d_div2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_conv d_conv d_conv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_buf d_buf d_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xd_cp d_cp d_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* varactor gate resistors, both sides
rg_p vvar gate_p 1meg
rg_n vvar gate_n 1meg
cg_p gate_p 0 0.5p
cg_n gate_n 0 0.5p

.option method=trap

.control
tran 5n 40u 0 5n
let sense_aac = v(ib_aac) - v(d_aac)
let sense_div2 = v(ib_div2) - v(d_div2)
let sense_conv = v(ib_conv) - v(d_conv)
let sense_buf = v(ib_buf) - v(d_buf)
let sense_cp = v(iref_cp) - v(d_cp)

* off state before en
meas tran off_current avg i(vdd) from=0.5u to=0.9u
let off_supply_na = -off_current * 1e9

* values at the end (sense drops in volts, 1 mV = 1 uA)
meas tran i_aac avg sense_aac from=39u to=40u
meas tran i_div2 avg sense_div2 from=39u to=40u
meas tran i_conv avg sense_conv from=39u to=40u
meas tran i_buf avg sense_buf from=39u to=40u
meas tran i_cp avg sense_cp from=39u to=40u
meas tran v_var avg v(vvar) from=39u to=40u
meas tran supply avg i(vdd) from=39u to=40u
let ib_aac_ua = i_aac * 1e3
let ib_div2_ua = i_div2 * 1e3
let ib_conv_ua = i_conv * 1e3
let ib_buf_ua = i_buf * 1e3
let iref_cp_ua = i_cp * 1e3
let vvar_v = v_var
let supply_ua = -supply * 1e6

* start-up: last entry into 1 % of the final value, from en at 1 us
let aac_edge = 0.99 * i_aac
let cp_edge = 0.99 * i_cp
let var_edge = v_var - 1m
meas tran t_aac when sense_aac=$&aac_edge cross=last
meas tran t_cp when sense_cp=$&cp_edge cross=last
meas tran t_var when v(vvar)=$&var_edge cross=last
meas tran t_bypass when v(x1.bypass)=0.5 fall=1
let startup_us = (max(t_aac, t_cp) - 1u) * 1e6
let vvar_settle_us = (t_var - 1u) * 1e6
let bypass_open_us = (t_bypass - 1u) * 1e6

print ib_aac_ua ib_div2_ua ib_conv_ua ib_buf_ua iref_cp_ua vvar_v
print startup_us vvar_settle_us bypass_open_us supply_ua off_supply_na

* SUPPLY SENSITIVITY
* The whole start-up is run again at 1.71 V and 1.89 V. Results are kept in
* variables, because each run starts a new plot.
set nom_aac = $&i_aac
set nom_div2 = $&i_div2
set nom_conv = $&i_conv
set nom_buf = $&i_buf
set nom_cp = $&i_cp

alterparam vdd=1.71
reset
tran 5n 40u 0 5n
let sense_aac = v(ib_aac) - v(d_aac)
let sense_div2 = v(ib_div2) - v(d_div2)
let sense_conv = v(ib_conv) - v(d_conv)
let sense_buf = v(ib_buf) - v(d_buf)
let sense_cp = v(iref_cp) - v(d_cp)
meas tran lo_aac avg sense_aac from=39u to=40u
set lo_aac = $&lo_aac
meas tran lo_div2 avg sense_div2 from=39u to=40u
set lo_div2 = $&lo_div2
meas tran lo_conv avg sense_conv from=39u to=40u
set lo_conv = $&lo_conv
meas tran lo_buf avg sense_buf from=39u to=40u
set lo_buf = $&lo_buf
meas tran lo_cp avg sense_cp from=39u to=40u
set lo_cp = $&lo_cp
meas tran lo_var avg v(vvar) from=39u to=40u
set lo_var = $&lo_var

alterparam vdd=1.89
reset
tran 5n 40u 0 5n
let sense_aac = v(ib_aac) - v(d_aac)
let sense_div2 = v(ib_div2) - v(d_div2)
let sense_conv = v(ib_conv) - v(d_conv)
let sense_buf = v(ib_buf) - v(d_buf)
let sense_cp = v(iref_cp) - v(d_cp)
meas tran hi_aac avg sense_aac from=39u to=40u
set hi_aac = $&hi_aac
meas tran hi_div2 avg sense_div2 from=39u to=40u
set hi_div2 = $&hi_div2
meas tran hi_conv avg sense_conv from=39u to=40u
set hi_conv = $&hi_conv
meas tran hi_buf avg sense_buf from=39u to=40u
set hi_buf = $&hi_buf
meas tran hi_cp avg sense_cp from=39u to=40u
set hi_cp = $&hi_cp
meas tran hi_var avg v(vvar) from=39u to=40u
set hi_var = $&hi_var

let ib_aac_supply_pct = ($hi_aac - $lo_aac) / $nom_aac * 100
let ib_div2_supply_pct = ($hi_div2 - $lo_div2) / $nom_div2 * 100
let ib_conv_supply_pct = ($hi_conv - $lo_conv) / $nom_conv * 100
let ib_buf_supply_pct = ($hi_buf - $lo_buf) / $nom_buf * 100
let iref_cp_supply_pct = ($hi_cp - $lo_cp) / $nom_cp * 100
let vvar_supply_mv = ($hi_var - $lo_var) * 1e3
print ib_aac_supply_pct ib_div2_supply_pct ib_conv_supply_pct ib_buf_supply_pct
print iref_cp_supply_pct vvar_supply_mv
.endc

.end
