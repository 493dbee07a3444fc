PFD reset pulse, phase response and enable, loaded by the pump switches

.option method=trap

vdd vdd 0 {vdd}

* REFERENCE AND FEEDBACK
* Ideal edges pass through one kit inverter for each input, so every PFD input sees the
* same real slope. ref rises at 1 ns in every 10 ns period, and fb rises with it, 100 ps
* later or 100 ps earlier. The PFD delays ref by about 0.92 ns at tt before its flip-flop, so
* fb is shifted by as much and "aligned" means aligned at the flip-flops.
.param ref_delay=0.92n
vref ref_src 0 pulse({vdd} 0 1n 50p 50p 5n 10n)
xref0 ref_src 0 0 vdd vdd ref0 sky130_fd_sc_hd__inv_2
xref1 ref_src 0 0 vdd vdd ref1 sky130_fd_sc_hd__inv_2
xref2 ref_src 0 0 vdd vdd ref2 sky130_fd_sc_hd__inv_2
xref3 ref_src 0 0 vdd vdd ref3 sky130_fd_sc_hd__inv_2
vfb0 fb0_src 0 pulse({vdd} 0 {1n + ref_delay} 50p 50p 5n 10n)
xfb0 fb0_src 0 0 vdd vdd fb0 sky130_fd_sc_hd__inv_2
vfb1 fb1_src 0 pulse({vdd} 0 {1.1n + ref_delay} 50p 50p 5n 10n)
xfb1 fb1_src 0 0 vdd vdd fb1 sky130_fd_sc_hd__inv_2
vfb2 fb2_src 0 pulse({vdd} 0 {0.9n + ref_delay} 50p 50p 5n 10n)
xfb2 fb2_src 0 0 vdd vdd fb2 sky130_fd_sc_hd__inv_2
xfb3 fb1_src 0 0 vdd vdd fb3 sky130_fd_sc_hd__inv_2
vfb4 fb4_src 0 pulse({vdd} 0 {11n + ref_delay} 50p 50p 5n 10n)
xfb4 fb4_src 0 0 vdd vdd fb4 sky130_fd_sc_hd__inv_2
xref4 ref_src 0 0 vdd vdd ref4 sky130_fd_sc_hd__inv_2

* Each enabled PFD drives a pump at code 9 with out held at 0.9 V.
ven en 0 {vdd}
vhi hi 0 {vdd}

* ALIGNED
x0 ref0 fb0 en up0 upb0 dn0 dnb0 vdd 0 pfd
xcp0 up0 upb0 dn0 dnb0 hi 0 0 hi en iref0 out0 vdd 0 cp
iref0 0 iref0 25u
vout0 out0 0 0.9

* FB 100 PS LATE
x1 ref1 fb1 en up1 upb1 dn1 dnb1 vdd 0 pfd
xcp1 up1 upb1 dn1 dnb1 hi 0 0 hi en iref1 out1 vdd 0 cp
iref1 0 iref1 25u
vout1 out1 0 0.9

* FB 100 PS EARLY
x2 ref2 fb2 en up2 upb2 dn2 dnb2 vdd 0 pfd
xcp2 up2 upb2 dn2 dnb2 hi 0 0 hi en iref2 out2 vdd 0 cp
iref2 0 iref2 25u
vout2 out2 0 0.9

* DISABLED
* The pump switch gates are replaced by their capacitance here (80 fF each).
x3 ref3 fb3 0 up3 upb3 dn3 dnb3 vdd 0 pfd
cup3 up3 0 80f
cupb3 upb3 0 80f
cdn3 dn3 0 80f
cdnb3 dnb3 0 80f

* RELEASE FROM STANDBY
* en is low through the first period while ref runs and fb is stopped. After release the
* first ref and fb edges arrive together, so both pulses must come out at the reset width.
ven4 en4 0 pwl(0 0 10.5n 0 10.55n {vdd})
x4 ref4 fb4 en4 up4 upb4 dn4 dnb4 vdd 0 pfd
cup4 up4 0 80f
cupb4 upb4 0 80f
cdn4 dn4 0 80f
cdnb4 dnb4 0 80f

.tran 2p 14n 0 2p

.control
run
let half = 0.5 * v(vdd)[0]

* the second period, 10 to 20 ns
meas tran t0_ur when v(up0)=$&half rise=1 td=10n
meas tran t0_uf when v(up0)=$&half fall=1 td=10n
meas tran t0_dr when v(dn0)=$&half rise=1 td=10n
meas tran t0_df when v(dn0)=$&half fall=1 td=10n
meas tran t0_ubf when v(upb0)=$&half fall=1 td=10n
meas tran t0_ubr when v(upb0)=$&half rise=1 td=10n
meas tran t0_dbf when v(dnb0)=$&half fall=1 td=10n
meas tran t0_dbr when v(dnb0)=$&half rise=1 td=10n
meas tran t1_ur when v(up1)=$&half rise=1 td=10n
meas tran t1_uf when v(up1)=$&half fall=1 td=10n
meas tran t1_dr when v(dn1)=$&half rise=1 td=10n
meas tran t1_df when v(dn1)=$&half fall=1 td=10n
meas tran t2_ur when v(up2)=$&half rise=1 td=10n
meas tran t2_uf when v(up2)=$&half fall=1 td=10n
meas tran t2_dr when v(dn2)=$&half rise=1 td=10n
meas tran t2_df when v(dn2)=$&half fall=1 td=10n
meas tran t4_ur when v(up4)=$&half rise=1
meas tran t4_uf when v(up4)=$&half fall=1
meas tran t4_dr when v(dn4)=$&half rise=1
meas tran t4_df when v(dn4)=$&half fall=1
meas tran up_off_max_v max v(up3) from=2n to=13n
meas tran dn_off_max_v max v(dn3) from=2n to=13n
meas tran upb_off_min_v min v(upb3) from=2n to=13n
meas tran dnb_off_min_v min v(dnb3) from=2n to=13n

let reset_ps = (min(t0_uf, t0_df) - max(t0_ur, t0_dr)) * 1e12
let up_aligned_ps = (t0_uf - t0_ur) * 1e12
let dn_aligned_ps = (t0_df - t0_dr) * 1e12
let up_late_ps = (t1_uf - t1_ur) * 1e12
let dn_late_ps = (t1_df - t1_dr) * 1e12
let up_early_ps = (t2_uf - t2_ur) * 1e12
let dn_early_ps = (t2_df - t2_dr) * 1e12
let net_late_ps = up_late_ps - dn_late_ps
let net_early_ps = up_early_ps - dn_early_ps
let net_aligned_ps = up_aligned_ps - dn_aligned_ps
let up_release_ps = (t4_uf - t4_ur) * 1e12
let dn_release_ps = (t4_df - t4_dr) * 1e12
let up_to_dn_ps = (t0_dr - t0_ur) * 1e12

* crossing skew of each pair, positive when the complement crosses later
let skew_up_rise_ps = (t0_ubf - t0_ur) * 1e12
let skew_up_fall_ps = (t0_ubr - t0_uf) * 1e12
let skew_dn_rise_ps = (t0_dbf - t0_dr) * 1e12
let skew_dn_fall_ps = (t0_dbr - t0_df) * 1e12

print reset_ps
print up_aligned_ps
print dn_aligned_ps
print net_aligned_ps
print up_late_ps
print dn_late_ps
print net_late_ps
print up_early_ps
print dn_early_ps
print net_early_ps
print up_release_ps
print dn_release_ps
print up_to_dn_ps
print skew_up_rise_ps
print skew_up_fall_ps
print skew_dn_rise_ps
print skew_dn_fall_ps
.endc

.end
