Charge pump currents, matching, enable and supply current, driven by the PFD

.option method=trap

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* DC CURRENTS
* One pump for each code and direction, with up or dn held on. Every out meets the swept
* node vo through its own ammeter.
vo vo 0 0.9

xu0 hi 0 0 hi 0 0 0 0 hi ru0 ou0 vdd 0 cp
xd0 0 hi hi 0 0 0 0 0 hi rd0 od0 vdd 0 cp
xu9 hi 0 0 hi hi 0 0 hi hi ru9 ou9 vdd 0 cp
xd9 0 hi hi 0 hi 0 0 hi hi rd9 od9 vdd 0 cp
xu15 hi 0 0 hi hi hi hi hi hi ru15 ou15 vdd 0 cp
xd15 0 hi hi 0 hi hi hi hi hi rd15 od15 vdd 0 cp
iru0 0 ru0 25u
ird0 0 rd0 25u
iru9 0 ru9 25u
ird9 0 rd9 25u
iru15 0 ru15 25u
ird15 0 rd15 25u
vmu0 vo ou0 0
vmd0 vo od0 0
vmu9 vo ou9 0
vmd9 vo od9 0
vmu15 vo ou15 0
vmd15 vo od15 0

* Disabled at full code, with the inputs that a disabled PFD gives, and with up or dn
* still held on
xoff 0 hi 0 hi hi hi hi hi 0 roff ooff vdd 0 cp
xuoff hi 0 0 hi hi hi hi hi 0 ruoff ouoff vdd 0 cp
xdoff 0 hi hi 0 hi hi hi hi 0 rdoff odoff vdd 0 cp
iroff 0 roff 25u
iruoff 0 ruoff 25u
irdoff 0 rdoff 25u
vmoff vo ooff 0
vmuoff vo ouoff 0
vmdoff vo odoff 0

* PFD AND PUMP AT CODE 9
* ref and fb pass through kit inverters. fb is aligned with ref, 1 ns late or 1 ns early,
* and out is held at 0.9 V. The aligned pair has its own supply ammeter.
vref ref_src 0 pulse({vdd} 0 1n 50p 50p 5n 10n)
vfb_late fbl_src 0 pulse({vdd} 0 2n 50p 50p 5n 10n)
vfb_early fbe_src 0 pulse({vdd} 0 0n 50p 50p 5n 10n)

xra ref_src 0 0 vdd vdd refa sky130_fd_sc_hd__inv_2
xfa ref_src 0 0 vdd vdd fba sky130_fd_sc_hd__inv_2
vsa vdd vdda 0
xpa refa fba hi upa upba dna dnba vdda 0 pfd
xca upa upba dna dnba hi 0 0 hi hi ra oa vdda 0 cp
ira 0 ra 25u
vma oa 0 0.9

xrl ref_src 0 0 vdd vdd refl sky130_fd_sc_hd__inv_2
xfl fbl_src 0 0 vdd vdd fbl sky130_fd_sc_hd__inv_2
xpl refl fbl hi upl upbl dnl dnbl vdd 0 pfd
xcl upl upbl dnl dnbl hi 0 0 hi hi rl ol vdd 0 cp
irl 0 rl 25u
vml ol 0 0.9

xre ref_src 0 0 vdd vdd refe sky130_fd_sc_hd__inv_2
xfe fbe_src 0 0 vdd vdd fbe sky130_fd_sc_hd__inv_2
xpe refe fbe hi upe upbe dne dnbe vdd 0 pfd
xce upe upbe dne dnbe hi 0 0 hi hi re oe vdd 0 cp
ire 0 re 25u
vme oe 0 0.9

.control
dc vo 0.35 1.45 0.55

meas dc iu0_a find i(vmu0) at=0.35
meas dc iu0_b find i(vmu0) at=0.9
meas dc iu0_c find i(vmu0) at=1.45
meas dc id0_a find i(vmd0) at=0.35
meas dc id0_b find i(vmd0) at=0.9
meas dc id0_c find i(vmd0) at=1.45
meas dc iu9_a find i(vmu9) at=0.35
meas dc iu9_b find i(vmu9) at=0.9
meas dc iu9_c find i(vmu9) at=1.45
meas dc id9_a find i(vmd9) at=0.35
meas dc id9_b find i(vmd9) at=0.9
meas dc id9_c find i(vmd9) at=1.45
meas dc iu15_a find i(vmu15) at=0.35
meas dc iu15_b find i(vmu15) at=0.9
meas dc iu15_c find i(vmu15) at=1.45
meas dc id15_a find i(vmd15) at=0.35
meas dc id15_b find i(vmd15) at=0.9
meas dc id15_c find i(vmd15) at=1.45
meas dc ioff_b find i(vmoff) at=0.9
meas dc iuoff_b find i(vmuoff) at=0.9
meas dc idoff_b find i(vmdoff) at=0.9

* The up current leaves out, so its ammeter reads negative.
let iup_c0_v035_ua = -iu0_a * 1e6
let iup_c0_v090_ua = -iu0_b * 1e6
let iup_c0_v145_ua = -iu0_c * 1e6
let idn_c0_v035_ua = id0_a * 1e6
let idn_c0_v090_ua = id0_b * 1e6
let idn_c0_v145_ua = id0_c * 1e6
let iup_c9_v035_ua = -iu9_a * 1e6
let iup_c9_v090_ua = -iu9_b * 1e6
let iup_c9_v145_ua = -iu9_c * 1e6
let idn_c9_v035_ua = id9_a * 1e6
let idn_c9_v090_ua = id9_b * 1e6
let idn_c9_v145_ua = id9_c * 1e6
let iup_c15_v035_ua = -iu15_a * 1e6
let iup_c15_v090_ua = -iu15_b * 1e6
let iup_c15_v145_ua = -iu15_c * 1e6
let idn_c15_v035_ua = id15_a * 1e6
let idn_c15_v090_ua = id15_b * 1e6
let idn_c15_v145_ua = id15_c * 1e6
let mismatch_c0_v035_pct = 200 * (iup_c0_v035_ua - idn_c0_v035_ua) / (iup_c0_v035_ua + idn_c0_v035_ua)
let mismatch_c0_v090_pct = 200 * (iup_c0_v090_ua - idn_c0_v090_ua) / (iup_c0_v090_ua + idn_c0_v090_ua)
let mismatch_c0_v145_pct = 200 * (iup_c0_v145_ua - idn_c0_v145_ua) / (iup_c0_v145_ua + idn_c0_v145_ua)
let mismatch_c9_v035_pct = 200 * (iup_c9_v035_ua - idn_c9_v035_ua) / (iup_c9_v035_ua + idn_c9_v035_ua)
let mismatch_c9_v090_pct = 200 * (iup_c9_v090_ua - idn_c9_v090_ua) / (iup_c9_v090_ua + idn_c9_v090_ua)
let mismatch_c9_v145_pct = 200 * (iup_c9_v145_ua - idn_c9_v145_ua) / (iup_c9_v145_ua + idn_c9_v145_ua)
let mismatch_c15_v035_pct = 200 * (iup_c15_v035_ua - idn_c15_v035_ua) / (iup_c15_v035_ua + idn_c15_v035_ua)
let mismatch_c15_v090_pct = 200 * (iup_c15_v090_ua - idn_c15_v090_ua) / (iup_c15_v090_ua + idn_c15_v090_ua)
let mismatch_c15_v145_pct = 200 * (iup_c15_v145_ua - idn_c15_v145_ua) / (iup_c15_v145_ua + idn_c15_v145_ua)
* Leakage is counted positive into out.
let ioff_na = -ioff_b * 1e9
let ioff_up_held_na = -iuoff_b * 1e9
let ioff_dn_held_na = -idoff_b * 1e9

print iup_c0_v035_ua
print iup_c0_v090_ua
print iup_c0_v145_ua
print idn_c0_v035_ua
print idn_c0_v090_ua
print idn_c0_v145_ua
print iup_c9_v035_ua
print iup_c9_v090_ua
print iup_c9_v145_ua
print idn_c9_v035_ua
print idn_c9_v090_ua
print idn_c9_v145_ua
print iup_c15_v035_ua
print iup_c15_v090_ua
print iup_c15_v145_ua
print idn_c15_v035_ua
print idn_c15_v090_ua
print idn_c15_v145_ua
print mismatch_c0_v035_pct
print mismatch_c0_v090_pct
print mismatch_c0_v145_pct
print mismatch_c9_v035_pct
print mismatch_c9_v090_pct
print mismatch_c9_v145_pct
print mismatch_c15_v035_pct
print mismatch_c15_v090_pct
print mismatch_c15_v145_pct
print ioff_na
print ioff_up_held_na
print ioff_dn_held_na

tran 5p 20n 0 5p

* one reference period, 10 to 20 ns
meas tran isup_a avg i(vsa) from=10n to=20n
meas tran iout_a avg i(vma) from=10n to=20n
meas tran iout_l avg i(vml) from=10n to=20n
meas tran iout_e avg i(vme) from=10n to=20n

* A 1 ns phase error at 100 MHz should give 10 % of the pump current. The steered
* current flows from vdd to vss even in lock, so the overhead leaves it out.
let idd_c9_ua = isup_a * 1e6
let idd_c9_overhead_ua = idd_c9_ua - dc1.iup_c9_v090_ua
let iavg_aligned_ua = iout_a * 1e6
let iavg_late_ua = iout_l * 1e6
let iavg_early_ua = iout_e * 1e6

print idd_c9_ua
print idd_c9_overhead_ua
print iavg_aligned_ua
print iavg_late_ua
print iavg_early_ua
.endc

.end
