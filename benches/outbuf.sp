* outbuf: CML output buffer, 1.5 GHz into 150 fF per side

.param period = 666.667p
.param edge = 100p
.param swing = 0.35
.param incm = 'vdd - 0.25'

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib 0 ib 20u

* DIVIDER OUTPUTS
* The series resistors stand in for the divider's own load resistors.
vsp srcp 0 pulse({incm - swing/2} {incm + swing/2} 0 {edge} {edge} {period/2 - edge} {period})
vsn srcn 0 pulse({incm + swing/2} {incm - swing/2} 0 {edge} {edge} {period/2 - edge} {period})
rsp srcp inp 300
rsn srcn inn 300

* ENABLE, LOW FROM 10 TO 20 NS
ven ensrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})
ren ensrc en 1k

x1 inp inn fclk_p fclk_n en ib vdd 0 outbuf_cml

* FABRIC CLOCK LOAD
cp fclk_p 0 150f
cn fclk_n 0 150f

.options method=trap
.tran 13.3333p 70n 0 13.3333p

.control
run

* SWING AND COMMON MODE
meas tran p_max max v(fclk_p) from=4n to=8n
meas tran p_min min v(fclk_p) from=4n to=8n
meas tran n_max max v(fclk_n) from=4n to=8n
meas tran n_min min v(fclk_n) from=4n to=8n
let fclk_p_swing_mv = 1000*(p_max - p_min)
let fclk_n_swing_mv = 1000*(n_max - n_min)
let out_cm = (v(fclk_p) + v(fclk_n))/2
meas tran out_cm_v avg out_cm from=4n to=8n

* EDGES, 20 TO 80 PERCENT OF FCLK_P
let p_low = p_min + 0.2*(p_max - p_min)
let p_high = p_min + 0.8*(p_max - p_min)
meas tran t_rise trig v(fclk_p) val=$&p_low rise=1 td=4n targ v(fclk_p) val=$&p_high rise=1 td=4n
meas tran t_fall trig v(fclk_p) val=$&p_high fall=1 td=4n targ v(fclk_p) val=$&p_low fall=1 td=4n
let rise_ps = 1e12*t_rise
let fall_ps = 1e12*t_fall

* DUTY CYCLE AND DELAY, DIFFERENTIAL CROSSINGS
let out_diff = v(fclk_p) - v(fclk_n)
let in_diff = v(inp) - v(inn)
meas tran t_in when in_diff=0 rise=1 td=4n
meas tran t_up when out_diff=0 rise=1 td=$&t_in
meas tran t_down when out_diff=0 fall=1 td=$&t_up
meas tran t_next when out_diff=0 rise=2 td=$&t_in
let duty_pct = 100*(t_down - t_up)/(t_next - t_up)
let delay_ps = 1e12*(t_up - t_in)

* INPUT CAPACITANCE, CHARGE INTO INP OVER ONE RISING HALF CYCLE
let i_in = -i(vsp)
meas tran q_in integ i_in from=4n to=4.33333n
meas tran inp_start find v(inp) at=4n
meas tran inp_end find v(inp) at=4.33333n
let cin_ff = 1e15*q_in/(inp_end - inp_start)

* SUPPLY CURRENT, ON AND OFF
* ib is fed from ground, so idd is the buffer's own current without the 20 uA reference.
meas tran idd avg i(vdd) from=4n to=8n
meas tran idd_disabled avg i(vdd) from=14n to=16n
meas tran vdd_level avg v(vdd) from=14n to=16n
meas tran p_disabled avg v(fclk_p) from=14n to=16n
let idd_ma = -1000*idd
let idd_off_ua = -1e6*idd_disabled
let off_drop_mv = 1000*(vdd_level - p_disabled)

* TURN-ON, 90 PERCENT OF THE SUPPLY CURRENT
let idd_90 = 0.9*idd
meas tran t_enabled when i(vdd)=$&idd_90 fall=1 td=20.05n
let turn_on_ns = 1e9*(t_enabled - 20.05n)

* BIAS POINT
meas tran ib_v avg v(ib) from=4n to=8n
meas tran tail_v avg v(x1.tail) from=4n to=8n

print fclk_p_swing_mv fclk_n_swing_mv out_cm_v rise_ps fall_ps duty_pct delay_ps cin_ff idd_ma idd_off_ua off_drop_mv turn_on_ns
.endc

.end
