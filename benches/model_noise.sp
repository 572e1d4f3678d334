* gerfalcon-lo noise of the pump, the loop filter and the VCO control path

* The model bench replaces this line with the corner's own lock level,
* taken from the model's VCO deck at the noise estimate's N.
.param vlock = 0.8
.csparam vlockval = {vlock}

* supply and bias, one lo_bias for the pump and the VCO as in the macro
vsup vdd 0 {vdd}
.include $ROOT/spice/bench_bias.spice
xbias vdd 0 ibias iref ifloor lo_bias

* pump core, both sources steered to out as in the reset overlap, out held
* at the lock level and its current read by hsense
xcp vdd 0 iref up upb dn dnb out dum lo_cp
vout out 0 dc {vlock} ac 0
hsense icp_sense 0 vout 1

vup upsrc 0 {vdd}
vupb upbsrc 0 0
vdn dnsrc 0 {vdd}
vdnb dnbsrc 0 0
rup upsrc up 1k
rupb upbsrc upb 1k
rdn dnsrc dn 1k
rdnb dnbsrc dnb 1k

* loop filter with the pump output open. The 1 TOhm only sets the DC level
* and is kept noiseless. iprobe carries no current except in the AC run.
xlpf vctrl 0 zero lo_lpf
vhold hold 0 dc {vlock} ac 0
rhold vctrl hold 1e12 noisy=0
iprobe 0 vctrl dc 0 ac 0

* VCO control path. The ring outputs are held at one static state, so that
* the ring cannot oscillate in the operating point or the noise runs.
vctl vco_vctrl 0 dc {vlock} ac 0
xvco vdd 0 vco_vctrl ifloor ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_vco
vph0p ph0p 0 {vdd}
vph0n ph0n 0 0
vph1p ph1p 0 {vdd}
vph1n ph1n 0 0
vph2p ph2p 0 {vdd}
vph2n ph2n 0 0
vph3p ph3p 0 {vdd}
vph3n ph3n 0 0

* One stage's bottom and top starving devices, copied outside the ring on
* the VCO's own bias nodes with their drains at mid-supply. hbottom and htop
* add their currents, so v(stage_current) is the stage's pull-down plus
* pull-up current in A.
xbottom bottom xvco.nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=1
xtop top xvco.pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=64 nf=1
vbottom bottom 0 {vdd / 2}
vtop top 0 {vdd / 2}
hbottom stage_current stage_top vbottom -1
htop stage_top 0 vtop 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
print vlockval > noise_point.txt

* pump current, one-sided PSD. Each run gives only its own input the AC
* drive, so that no other source enters the gain that ngspice divides by.
alter @vout[acmag] = 1
noise v(icp_sense) vout dec 20 1k 10meg
setplot noise1
let freq_hz = real(frequency)
let sdens_a2hz = onoise_spectrum * onoise_spectrum
setscale freq_hz
wrdata noise_cp.txt sdens_a2hz
destroy all

* filter voltage at vctrl, and its impedance for the Nyquist check
alter @vout[acmag] = 0
alter @vhold[acmag] = 1
noise v(vctrl) vhold dec 20 1k 10meg
setplot noise1
let freq_hz = real(frequency)
let sdens_v2hz = onoise_spectrum * onoise_spectrum
setscale freq_hz
wrdata noise_filter.txt sdens_v2hz
destroy all

alter @vhold[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10meg
let freq_hz = real(frequency)
let rez_ohm = real(v(vctrl))
setscale freq_hz
wrdata filter_rez.txt rez_ohm
destroy all

* stage current noise referred to the control input
alter @iprobe[acmag] = 0
alter @vctl[acmag] = 1
noise v(stage_current) vctl dec 20 1k 10meg
setplot noise1
let freq_hz = real(frequency)
let sdens_v2hz = inoise_spectrum * inoise_spectrum
setscale freq_hz
wrdata noise_vco.txt sdens_v2hz
.endc

.end
