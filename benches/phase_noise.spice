phase_noise: tank susceptance slope, noise current across the tank at the carrier, and the core current's sensitivity and low-frequency noise, isel 5, band 2, coarse 8, fine 64
* ngspice has no periodic noise analysis and its devices are silent in transient, so the phase
* noise that model.phase_noise prints is an estimate: .noise at the operating point, taken at the
* carrier, put into Leeson's form with the recorded steady swing.
* The resonator stays in the .noise circuit, so the input-referred noise at iprobe is the whole
* noise current across the tank (chip side and the resonator's 4kT Re{Y}).
* The carrier's sensitivity to the core current is a central difference over isel 4 to 6, with
* the core current read as the drain current of both core devices, since no source sits in the
* core's path. Its low-frequency noise is the noise of pbias times the source devices' gm.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
iprobe res_n res_p dc 0 ac 1

* RESISTOR CHECK
* A kit resistor on its own node, whose .noise must give 4kT/R in every run.
itest 0 rtest dc 0 ac 1
xrtest rtest 0 0 sky130_fd_pr__res_high_po_0p35 l=3.5

* GM CHECK
* A copy of a core source device on its own supply, loaded by a copy of the check resistor. Its
* gain from gate to drain must be gm / (1/R + gds) with the gm and gds it reports, whatever its
* region, so the source devices' gm that scales the pbias noise is checked at every run.
vgmsup gmcheck_vdd 0 dc {vdd}
vgmgate gmcheck_drive 0 dc {vdd-0.8} ac 1
xrgmgate gmcheck_drive gmcheck_gate 0 sky130_fd_pr__res_high_po_0p35 l=3.5
xgmcheck gmcheck_drain gmcheck_gate gmcheck_vdd gmcheck_vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
xrgmload gmcheck_drain 0 0 sky130_fd_pr__res_high_po_0p35 l=3.5

.control
save res_p res_n v.xres.vterm#branch rtest
let root = 0
let fa = 0
let fb = 0
let hi = @vsup[dc]
let branch_p = 0
let branch_n = 0
let gm_p = 0
let gm_n = 0
let gm_check = 0
let gds_check = 0

* CARRIER ESTIMATE
ac lin 201 1.9e9 2.1e9
let yim = imag(1/v(res_p,res_n))
meas ac fest when yim=0 rise=1
let root = fest

* TANK AROUND THE CARRIER
let fa = root - 1e6
let fb = root + 1e6
ac lin 201 $&fa $&fb
wrdata pn_tank v(res_p,res_n) i(v.xres.vterm)
let branch_p = @m.xdut.xcore.xnp.msky130_fd_pr__nfet_01v8_lvt[id]
let branch_n = @m.xdut.xcore.xnn.msky130_fd_pr__nfet_01v8_lvt[id]
echo $&branch_p $&branch_n > pn_core_5
let gm_p = @m.xdut.xcore.xpp.msky130_fd_pr__pfet_01v8[gm]
let gm_n = @m.xdut.xcore.xpn.msky130_fd_pr__pfet_01v8[gm]
echo $&gm_p $&gm_n > pn_source_gm

* ISEL 4 AND 6
let fa = root - 2e6
let fb = root + 2e6
alter visel0 dc = 0
ac lin 401 $&fa $&fb
wrdata pn_isel_4 v(res_p,res_n) i(v.xres.vterm)
let branch_p = @m.xdut.xcore.xnp.msky130_fd_pr__nfet_01v8_lvt[id]
let branch_n = @m.xdut.xcore.xnn.msky130_fd_pr__nfet_01v8_lvt[id]
echo $&branch_p $&branch_n > pn_core_4
alter visel1 dc = $&hi
ac lin 401 $&fa $&fb
wrdata pn_isel_6 v(res_p,res_n) i(v.xres.vterm)
let branch_p = @m.xdut.xcore.xnp.msky130_fd_pr__nfet_01v8_lvt[id]
let branch_n = @m.xdut.xcore.xnn.msky130_fd_pr__nfet_01v8_lvt[id]
echo $&branch_p $&branch_n > pn_core_6
alter visel1 dc = 0
alter visel0 dc = $&hi

* NOISE AT THE CARRIER
* Each noise analysis leaves its integrated noise as the current plot, and its densities in the
* plot before it.
* ngspice refuses .noise under KLU, which the project's options set, so the rest of the run
* uses the Sparse 1.3 solver. The save list of the AC sweeps holds no noise vectors, and
* ngspice runs no .noise under it.
option sparse
save all
* BIAS NOISE
* Only the output density is used. The supply is the input because its gain to pbias is never
* zero, which keeps the input-referred column finite, and it is given an AC value because
* ngspice takes no noise input without one.
alter @vsup[acmag] = 1
noise v(xdut.pbias) vsup dec 10 1e3 1e7
setplot previous
wrdata pn_bias_noise inoise_spectrum onoise_spectrum

let fa = root - 200e3
let fb = root + 200e3
noise v(res_p,res_n) iprobe lin 5 $&fa $&fb
setplot previous
wrdata pn_noise inoise_spectrum onoise_spectrum

* RESISTOR NOISE
noise v(rtest) itest lin 2 1e5 1e6
setplot previous
wrdata pn_resistor inoise_spectrum onoise_spectrum

* GM CHECK
noise v(gmcheck_drain) vgmgate lin 2 1e4 1e5
setplot previous
wrdata pn_gm_noise inoise_spectrum onoise_spectrum
let gm_check = @m.xgmcheck.msky130_fd_pr__pfet_01v8[gm]
let gds_check = @m.xgmcheck.msky130_fd_pr__pfet_01v8[gds]
echo $&gm_check $&gds_check > pn_gm_check
echo "phase_noise_done = 1"
.endc
.end
