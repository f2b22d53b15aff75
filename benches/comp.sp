cocdoubler comparator bench

* Each comparator is run twice, once on each reference, with its offset nodes left free, so no
* offset current flows. A slow ramp first finds each threshold. The input then sits 100 mV on the
* idle side of it and steps to 20 mV past it, in the direction that trips the comparator. The
* delay runs from the input crossing the threshold to cmp crossing half the supply.
* The comparators are included here on their own, so the figures are the comparator's schematic.

.include ../cells/gates.spice
.include ../cells/comp_n.spice
.include ../cells/comp_p.spice

.param tramp=6u tpre=300n tstep=0.1n tpost=200n
.param pre=0.1 over=0.02 cond=0.5 idle=1
.csparam vsupply={vdd}
.csparam tend={200n+tramp}

* supplies, one for each comparator so that its current can be taken alone
* The PMOS comparator's input branch runs from ac, at the level of vout, so its current is
* taken where it all leaves, at vss.
Vdd vdd 0 {vdd}
Vnon vdd_non 0 {vdd}
Vnoff vdd_noff 0 {vdd}
Vpon vss_pon 0 0
Vpoff vss_poff 0 0

* bias cell, each output into a copy of its channel's diodes
Xbias vdd 0 vref ib_cn ib_cp ib_su ib_vl bias
XPBN ib_cn ib_cn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBP ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNP nb ib_cp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNNP nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference select, low for the turn-on reference
Vlo lo 0 0
Vhi hi 0 {vdd}

* inputs: the ramp while mode is 1, else the step around each threshold
* Each input moves in the direction that trips its comparator, and is then taken far to each side
* for the current, 0.5 V into conduction and 1 V into the idle side of the reference.
Vmode mode 0 1
Vthnon thnon 0 0
Vthnoff thnoff 0 0
Vthpon thpon 0 0
Vthpoff thpoff 0 0
Vramp vramp 0 pwl(0 -0.6 200n -0.6 {200n+tramp} 0.6)
Vshape shape 0 pwl(0 {-pre} {tpre} {-pre} {tpre+tstep} {over} {tpre+tpost} {over}
+ {tpre+tpost+tstep} {-pre} {tpre+2*tpost} {-pre})
Vfar far 0 pwl(0 0 {tpre+2*tpost} 0 {tpre+2*tpost+1n} 1 {tpre+3*tpost} 1 {tpre+3*tpost+1n} -1)
Bnon ac_non 0 v=v(mode) > 0.5 ? -v(vramp) : v(far) > 0.5 ? {-cond} : v(far) < -0.5 ? {idle} : v(thnon) - v(shape)
Bnoff ac_noff 0 v=v(mode) > 0.5 ? v(vramp) : v(far) > 0.5 ? {-cond} : v(far) < -0.5 ? {idle} : v(thnoff) + v(shape)
Bpon ac_pon 0 v=v(vdd) + (v(mode) > 0.5 ? v(vramp) : v(far) > 0.5 ? {cond} : v(far) < -0.5 ? {-idle} : v(thpon) + v(shape))
Bpoff ac_poff 0 v=v(vdd) + (v(mode) > 0.5 ? -v(vramp) : v(far) > 0.5 ? {cond} : v(far) < -0.5 ? {-idle} : v(thpoff) - v(shape))

* comparators
Xnon ac_non 0 vdd_non 0 ib_cn lo hi ron_non roff_non cmp_non comp_n
Xnoff ac_noff 0 vdd_noff 0 ib_cn hi lo ron_noff roff_noff cmp_noff comp_n
Xpon ac_pon vdd vdd vss_pon nb lo hi ron_pon roff_pon cmp_pon comp_p
Xpoff ac_poff vdd vdd vss_poff nb hi lo ron_poff roff_poff cmp_poff comp_p

.control
set num_threads=1
let half = vsupply/2
save v(ac_non) v(ac_noff) v(ac_pon) v(ac_poff) v(cmp_non) v(cmp_noff) v(cmp_pon) v(cmp_poff) v(vdd) vnon#branch vnoff#branch vpon#branch vpoff#branch

* find the thresholds on a ramp of 0.2 mV/ns
* Each moves by 0.2 mV a nanosecond of the comparator's own delay, about 1 mV at 5 ns.
tran 0.5n $&tend
meas tran tn_on find v(ac_non) when v(cmp_non)=$&half rise=1
meas tran tn_off find v(ac_noff) when v(cmp_noff)=$&half fall=1
meas tran tp_on find v(ac_pon) when v(cmp_pon)=$&half rise=1
meas tran tp_off find v(ac_poff) when v(cmp_poff)=$&half fall=1
let thr_p_on = tp_on - vsupply
let thr_p_off = tp_off - vsupply
set thr1 = "$&tn_on"
set thr2 = "$&tn_off"
set thr3 = "$&thr_p_on"
set thr4 = "$&thr_p_off"
echo comp_thr_n_on_v = $thr1
echo comp_thr_n_off_v = $thr2
echo comp_thr_p_on_v = $thr3
echo comp_thr_p_off_v = $thr4

* step each input from 100 mV short of its threshold to 20 mV past it
alter vthnon dc = $thr1
alter vthnoff dc = $thr2
alter vthpon dc = $thr3
alter vthpoff dc = $thr4
alter vmode dc = 0
tran 0.01n 1000n 0 0.05n
let thr_pa = vsupply + $thr3
let thr_pf = vsupply + $thr4
meas tran dn_on trig v(ac_non) val=$thr1 fall=1 targ v(cmp_non) val=$&half rise=1
meas tran dn_off trig v(ac_noff) val=$thr2 rise=1 targ v(cmp_noff) val=$&half fall=1
meas tran dp_on trig v(ac_pon) val=$&thr_pa rise=1 targ v(cmp_pon) val=$&half rise=1
meas tran dp_off trig v(ac_poff) val=$&thr_pf fall=1 targ v(cmp_poff) val=$&half fall=1
let comp_delay_n_on_ns = dn_on/1n
let comp_delay_n_off_ns = dn_off/1n
let comp_delay_p_on_ns = dp_on/1n
let comp_delay_p_off_ns = dp_off/1n
let comp_delay_n_ns = max(comp_delay_n_on_ns, comp_delay_n_off_ns)
let comp_delay_p_ns = max(comp_delay_p_on_ns, comp_delay_p_off_ns)
print comp_delay_n_on_ns comp_delay_n_off_ns comp_delay_p_on_ns comp_delay_p_off_ns
print comp_delay_n_ns comp_delay_p_ns

* take the supply current as the highest of the settled windows 100 mV short of the threshold
* and at both far levels
* Held 20 mV past the threshold, x sits partway and the first inverter conducts, so that window
* is printed apart.
let i_non = -vnon#branch
let i_noff = -vnoff#branch
let i_pon = vpon#branch
let i_poff = vpoff#branch
meas tran in_on_1 avg i_non from=250n to=300n
meas tran in_on_2 avg i_non from=450n to=500n
meas tran in_on_3 avg i_non from=850n to=900n
meas tran in_on_4 avg i_non from=950n to=1000n
meas tran in_off_1 avg i_noff from=250n to=300n
meas tran in_off_2 avg i_noff from=450n to=500n
meas tran in_off_3 avg i_noff from=850n to=900n
meas tran in_off_4 avg i_noff from=950n to=1000n
meas tran ip_on_1 avg i_pon from=250n to=300n
meas tran ip_on_2 avg i_pon from=450n to=500n
meas tran ip_on_3 avg i_pon from=850n to=900n
meas tran ip_on_4 avg i_pon from=950n to=1000n
meas tran ip_off_1 avg i_poff from=250n to=300n
meas tran ip_off_2 avg i_poff from=450n to=500n
meas tran ip_off_3 avg i_poff from=850n to=900n
meas tran ip_off_4 avg i_poff from=950n to=1000n
let comp_i_n_ua = max(max(max(in_on_1, in_on_3), max(in_on_4, in_off_1)), max(in_off_3, in_off_4))/1u
let comp_i_p_ua = max(max(max(ip_on_1, ip_on_3), max(ip_on_4, ip_off_1)), max(ip_off_3, ip_off_4))/1u
let comp_i_near_n_ua = max(in_on_2, in_off_2)/1u
let comp_i_near_p_ua = max(ip_on_2, ip_off_2)/1u
print comp_i_n_ua comp_i_p_ua comp_i_near_n_ua comp_i_near_p_ua
.endc
.end
