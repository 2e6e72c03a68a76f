preamp input-referred noise estimate
.include ../build/netlist/preamp.spice
.include ../build/netlist/bias_gm.spice

* ngspice has no periodic noise analysis, so this is an estimate: the stage is held in its amplifying
* phase, and its output noise is integrated from 1 MHz up and referred to its input by the gain at 10 MHz.
* The reset each period samples whatever is slower than that along with the offset, so flicker noise
* below 1 MHz is left out. The reset's own kT/C on the input is counted in the sampling noise.

* supplies and common mode
vsupply vdd 0 {vdd}
vcommon vcm_src 0 0.9
rcommon vcm_src vcm 100
xbias vbn vdd 0 bias_gm

* drive through a preamp output resistance and two interpolation capacitors per side; the source
* resistors are noiseless, since they stand for the stage ahead, which is counted on its own
vdrivecm drive_cm 0 1.0
vdrive drivep drive_cm dc 0 ac 1
rdrivep drivep drivep_r 17k noisy=0
rdriven drive_cm driven_r 17k noisy=0
xcdp1 drivep_r inp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcdp2 drivep_r inp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcdn1 driven_r inn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcdn2 driven_r inn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1

* Hold the floating inputs at common mode for the operating point. 1 Gohm is open from 1 MHz up,
* and the resistors are noiseless, because the reset leaves the inputs on their capacitors alone.
rholdp inp vcm 1e9 noisy=0
rholdn inn vcm 1e9 noisy=0

* stage under test, amplifying
vrst rst 0 0
xdut inp inn rst vcm vbn outp outn vdd 0 preamp

* next stage in reset, four interpolation capacitors per output into two preamps
vrstnext rstnext 0 {vdd}
xc1p1 outp in1p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc1p2 outp in1p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2p1 outp in2p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2p2 outp in2p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc1n1 outn in1n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc1n2 outn in1n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2n1 outn in2n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2n2 outn in2n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xnext1 in1p in1n rstnext vcm vbn out1p out1n vdd 0 preamp
xnext2 in2p in2n rstnext vcm vbn out2p out2n vdd 0 preamp

* estimated wire load between cells
cwoutp outp 0 3f
cwoutn outn 0 3f
cwinp inp 0 2f
cwinn inn 0 2f

.control
set num_threads=1

* switch to the sparse solver, because noise does not run under KLU
option sparse

* gain from the gates to the outputs in the band
ac lin 3 9e6 11e6
let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_band find gain at=10e6
set gain_value = $&gain_band

* output noise over the band, referred to the gates
noise v(outp, outn) vdrive dec 20 1e6 1e11
setplot noise2
let noise_uv_rms = 1e6 * onoise_total / $gain_value
let output_noise_uv_rms = 1e6 * onoise_total
let gain_band = $gain_value
print gain_band noise_uv_rms output_noise_uv_rms
rusage time totiter
.endc
.end
