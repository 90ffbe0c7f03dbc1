* noise: input-referred noise of the first stage, an estimate from .noise over its integration window
* ngspice devices are silent in transient, so the window comes from a transient of the core
* and the density from .noise of a first stage held at the window's midpoint.
.include ../spice/slicer_core.spice
.include supply_clock.spice

* core at code 0 with both inputs at vcm, for the integration window
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 50
rinn inn_source inn 50
vcm_pin vcm 0 {vcm}
vcal cal 0 0
vcode code_low 0 0
xdut vdd 0 inp inn vcm clk cal cal cal code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low q qb slicer_core
xload q_load q vdd 0 sg13g2_buf_1

* first stage in evaluation behind its input switches in data mode, fed from noiseless 50 ohm
* di is held at three quarters of the supply by noiseless 100 ohm resistors, small beside the
* output resistance, so the gain and the noise are those of the input path
vnoise_supply noise_vdd 0 {vdd}
vnoise_clock noise_ck 0 {vdd}
vnoise_cal noise_cal 0 0
vnoise_in noise_source_p noise_cm dc 0 ac 1
vnoise_cm noise_cm 0 {vcm}
rnoise_source_p noise_source_p noise_inp 50 noisy=0
rnoise_source_n noise_cm noise_inn 50 noisy=0
vnoise_bias noise_bias 0 {0.75*vdd}
rnoise_p noise_dip noise_bias 100 noisy=0
rnoise_n noise_din noise_bias 100 noisy=0
xnoise_tie noise_vdd 0 noise_inp noise_inn noise_cm noise_cal noise_xp noise_xn cm_tie
xnoise noise_vdd 0 noise_xp noise_xn noise_ck noise_dip noise_din first_stage

.control
tran 10p 4n
meas tran supply find v(vdd) at=3.9n
let half = supply/2
meas tran ck_rise when v(xdut.ck)=$&half rise=1 td=2.5n
let di_mean = (v(xdut.di_p) + v(xdut.di_n))/2
meas tran di_fall when di_mean=$&half fall=1 td=2.5n
let window = di_fall - ck_rise
if window le 0
  echo "error: no integration window"
  quit 1
end
set window_value = $&window

* the window averages the output noise over its length, weighted by sinc squared in frequency
* the sum is referred to the input by the gain at 100 MHz, because the input switches filter
* the signal at tens of GHz, where the pair's own noise would otherwise be referred up
noise v(noise_dip, noise_din) vnoise_in dec 20 10k 200g
setplot noise1
let window = $window_value
let f = frequency
let points = length(f)
* 20 points a decade from 10 kHz put 100 MHz at index 80 and 1 GHz at index 100
let gain = onoise_spectrum[80]/inoise_spectrum[80]
let weighted = onoise_spectrum^2*(sin(pi*f*window)/(pi*f*window))^2
let df = f[1,points-1] - f[0,points-2]
let area = (weighted[1,points-1] + weighted[0,points-2])*df/2
let total = mean(area)*length(area)
let input_rms_mv = 1000*sqrt(total)/gain
let window_ps = 1e12*window
let density_nv = 1e9*inoise_spectrum[100]
print input_rms_mv window_ps density_nv
.endc
.end
