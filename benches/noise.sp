Gimslope noise estimate from .noise: I_P and I_R into sum, comparator input, rms code noise
* run: make bench B=noise C=typical
.include cells/core_bjt.spice
.include cells/core_unit.spice
.include cells/core_loop.spice
.include cells/steering.spice
.include cells/level_up.spice
.include cells/comparator.spice

* Every figure here is an estimate from small-signal .noise at fixed operating points.
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* switching of the phases is put back by hand, as window responses in the control block.

* supplies
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* control pins: enabled, pointer at unit 0, I_P into sum, I_R into dump
* (DC levels, each through its own series resistor; the control block moves them)
ven en_src 0 {vdd}
ren en_src en 1k
ven_b en_b_src 0 0
ren_b en_b_src en_b 1k
vint_en int_en_src 0 {vdd}
rint_en int_en_src int_en 1k
vint_en_b int_en_b_src 0 0
rint_en_b int_en_b_src int_en_b 1k
vref_en ref_en_src 0 0
rref_en ref_en_src ref_en 1k
vref_en_b ref_en_b_src 0 {vdd}
rref_en_b ref_en_b_src ref_en_b 1k
vdem0 dem0_src 0 {vdd_logic}
rdem0 dem0_src dem0 1k
rdem1 dem1 0 1k
rdem2 dem2 0 1k
rdem3 dem3 0 1k
rdem4 dem4 0 1k
rdem5 dem5 0 1k
rdem6 dem6 0 1k
rdem7 dem7 0 1k
rdem8 dem8 0 1k

* core and steering
xbjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base 0 c_rep b_rep core_bjt
xloop vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base
+ ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vdd_logic c_rep b_rep core_loop
xsteer vdd 0 ptat_gate vbe_gate pcas sum int_en int_en_b ref_en ref_en_b en en_b steering

* bias load standing for the integrator input
xlint ibias_int ibias_int 0 0 sg13_hv_nmos w=4u l=2u

* summing node held at 1.8 V
* An ideal source and no series resistor, so that no resistor noise enters the reading.
* The current into sum is read as a voltage, 1 V per A.
vsum sum 0 dc 1.8 ac 1
hsum sum_current 0 vsum 1

* comparator on core_loop's own ibias_cmp, inputs at the trip point (set in the control block)
xcmp vdd vdd_logic 0 ibias_cmp inp inn cmp en en_b comparator
vinp inp 0 dc 1.8 ac 0
vinn inn 0 1.8
xsync sync cmp vdd_logic 0 sg13g2_buf_1
cwire_cmp cmp 0 10f
cwire_sync sync 0 5f

* operating-point hints, as in the core loop bench
.nodeset v(base)=0.66 v(e_q2)=0.055 v(ptat_gate)={vdd-1.1} v(vbe_gate)={vdd-1.1}
.nodeset v(pcas)={vdd-1.6} v(xloop.vcas)=1.7 v(xloop.nb)=0.9 v(xloop.sub)={vdd} v(xloop.x)=1.5
.nodeset v(c_rep)=0.9 v(xloop.g_rep)=1.2 v(b_rep)=0.66
.nodeset v(c0)=0.9 v(c1)=0.97 v(c2)=0.97 v(c3)=0.97 v(c4)=0.97 v(c5)=0.97 v(c6)=0.97 v(c7)=0.97 v(c8)=0.97
.nodeset v(xloop.xunit0.g1)=1.7 v(xloop.xunit0.g2)=0
.nodeset v(xloop.xunit1.g1)=0 v(xloop.xunit1.g2)=1.7
.nodeset v(xloop.xunit2.g1)=0 v(xloop.xunit2.g2)=1.7
.nodeset v(xloop.xunit3.g1)=0 v(xloop.xunit3.g2)=1.7
.nodeset v(xloop.xunit4.g1)=0 v(xloop.xunit4.g2)=1.7
.nodeset v(xloop.xunit5.g1)=0 v(xloop.xunit5.g2)=1.7
.nodeset v(xloop.xunit6.g1)=0 v(xloop.xunit6.g2)=1.7
.nodeset v(xloop.xunit7.g1)=0 v(xloop.xunit7.g2)=1.7
.nodeset v(xloop.xunit8.g1)=0 v(xloop.xunit8.g2)=1.7

* 1 TOhm shunts at 27 C and 1e20 Ohm elsewhere, as in the core loop bench
.param shunts=1
.option itl1=2000 itl2=500 rshunt={shunts == 1 ? 1e12 : 1e20}
* KLU refuses .noise
.option sparse

.control
set num_threads=1
echo "noise: estimate from .noise at fixed operating points; ngspice has no periodic noise analysis"
if $temp ne 27
  alterparam shunts=0
  reset
end

* I_P into sum
op
set op_p = $curplot
setplot const
let ip = {$op_p}.i(vsum)
let supply = {$op_p}.v(vdd)
let half = supply/2
if ip lt 0.5e-6
  echo "noise: no I_P into sum, the core is not running"
  quit 1
end

* comparator trip point, coarse then fine
dc vinp 1.77 1.83 2e-4
meas dc trip_coarse when v(xcmp.decision)=$&half cross=1
set sweep_coarse = $curplot
let lo = trip_coarse - 2e-4
let hi = trip_coarse + 2e-4
dc vinp $&lo $&hi 1e-6
meas dc trip when v(xcmp.decision)=$&half cross=1
set sweep_fine = $curplot
setplot const
let cmp_trip = {$sweep_fine}.trip
let cmp_trip_coarse = {$sweep_coarse}.trip_coarse
if abs(cmp_trip - cmp_trip_coarse) gt 2e-4
  echo "noise: the fine sweep lost the comparator trip point"
  quit 1
end
alter @vinp[dc] = cmp_trip

* comparator noise at the trip point, referred to its input through the first stage
* (through both stages it read within 1 % up to 10 MHz at typical)
alter @vsum[acmag] = 0
alter @vinp[acmag] = 1
noise v(xcmp.stage1) vinp dec 50 1 100meg
set total_c = $curplot
setplot previous
set spec_c = $curplot
alter @vinp[acmag] = 0
alter @vsum[acmag] = 1

* current noise into sum: I_P alone, I_R alone, then both for their correlation
noise v(sum_current) vsum dec 50 1 100meg
setplot previous
set spec_p = $curplot
alter @vint_en[dc] = 0
alter @vint_en_b[dc] = supply
alter @vref_en[dc] = supply
alter @vref_en_b[dc] = 0
op
set op_r = $curplot
noise v(sum_current) vsum dec 50 1 100meg
setplot previous
set spec_r = $curplot
alter @vint_en[dc] = supply
alter @vint_en_b[dc] = 0
op
set op_b = $curplot
noise v(sum_current) vsum dec 50 1 100meg
setplot previous
set spec_b = $curplot
rusage all

* The charge error of one pass is I_P's noise integrated over INTEGRATE (128 cycles) minus
* I_R's over DEINTEGRATE (M cycles), and one LSB is I_R times one clock period. A window of
* length T weights the spectrum by (sin(pi f T)/(pi f))^2. A 4096-cycle code adds 32 passes
* one pass period apart, which multiplies by |sum_k exp(-j 2 pi f k T_pass)|^2. Pointer 0
* stands for every pass, so noise that the rotation would cancel is counted in full.
* The comparator counts at two crossings per code, one pass period apart at 128 cycles and
* 32 at 4096 (the residues between passes cancel), so its input noise is weighted by
* 4 sin^2(pi f T_apart), and by a 100 ns average for its decision time.

* timing of one pass: INTEGRATE, DEINTEGRATE, ROTATE
setplot const
let ir = -{$op_r}.i(vsum)
let both_error_pct = 100*({$op_b}.i(vsum)/(ip - ir) - 1)
let t_clk = 100e-9
let c_int = 20e-12
let passes = 32
let expected_code_128 = 128*ip/ir
let t_int = 128*t_clk
let t_deint = expected_code_128*t_clk
let t_pass = t_int + t_deint + 32*t_clk
let q_lsb = ir*t_clk
let v_step = q_lsb/c_int
let tiny = 1e-30

* One-sided spectra, in A^2/Hz and V^2/Hz. The cross-spectrum of I_P and I_R is taken as
* real, from the run with both in sum: S_both = S_P + S_R - 2 S_PR.
setplot $spec_p
if length(frequency) ne 401
  echo "noise: unexpected frequency grid"
  quit 1
end
let f = real(frequency)
let s_p = {$spec_p}.onoise_spectrum^2
let s_r = {$spec_r}.onoise_spectrum^2
let s_b = {$spec_b}.onoise_spectrum^2
let s_x = (s_p + s_r - s_b)/2
let s_c = {$spec_c}.inoise_spectrum^2

* Three bands. Up to 1 kHz (index 150) the window responses are smooth on the log grid.
* From 1 kHz to 10 MHz (index 350) they ripple faster than the grid, so the spectra are
* interpolated onto a 50 Hz linear grid, against a finest ripple of about 1.3 kHz in the
* 32-pass sum. Above 10 MHz each ripple is replaced by its mean.
let wi = (sin(pi*f*t_int)/(pi*f))^2
let wd = (sin(pi*f*t_deint)/(pi*f))^2
let wx = sin(pi*f*t_int)*sin(pi*f*t_deint)*cos(pi*f*(t_int + t_deint))/(pi*f)^2
let pass_sum = (sin(passes*pi*f*t_pass)^2 + tiny)/(sin(pi*f*t_pass)^2 + tiny/passes^2)
let wc = (sin(pi*f*t_clk)/(pi*f*t_clk))^2
let g_p = integ(s_p*wi)
let g_r = integ(s_r*wd)
let g_x = integ(s_x*wx)
let g_long = integ((s_p*wi + s_r*wd - 2*s_x*wx)*pass_sum)
let g_c = integ(s_c*wc)
let g_c_short = integ(s_c*wc*4*sin(pi*f*t_pass)^2)
let g_c_long = integ(s_c*wc*4*sin(passes*pi*f*t_pass)^2)
let mean_w = 1/(2*pi^2*f^2)
let h_p = integ(s_p*mean_w)
let h_r = integ(s_r*mean_w)
let h_x = integ(-s_x*mean_w/2)
let h_c = integ(s_c*mean_w/t_clk^2)
setplot const
let low_p = {$spec_p}.g_p[150]
let low_r = {$spec_p}.g_r[150]
let low_x = {$spec_p}.g_x[150]
let low_long = {$spec_p}.g_long[150]
let low_c = {$spec_p}.g_c[150]
let low_c_short = {$spec_p}.g_c_short[150]
let low_c_long = {$spec_p}.g_c_long[150]
let high_p = {$spec_p}.h_p[400] - {$spec_p}.h_p[350]
let high_r = {$spec_p}.h_r[400] - {$spec_p}.h_r[350]
let high_x = {$spec_p}.h_x[400] - {$spec_p}.h_x[350]
let high_c = {$spec_p}.h_c[400] - {$spec_p}.h_c[350]

setplot new
let f = {$spec_p}.f[150] + ({$spec_p}.f[350] - {$spec_p}.f[150])*vector(200001)/200000
setscale f
let s_p = interpolate({$spec_p}.s_p)
let s_r = interpolate({$spec_p}.s_r)
let s_x = interpolate({$spec_p}.s_x)
let s_c = interpolate({$spec_p}.s_c)
let wi = (sin(pi*f*t_int)/(pi*f))^2
let wd = (sin(pi*f*t_deint)/(pi*f))^2
let wx = sin(pi*f*t_int)*sin(pi*f*t_deint)*cos(pi*f*(t_int + t_deint))/(pi*f)^2
let pass_sum = (sin(passes*pi*f*t_pass)^2 + tiny)/(sin(pi*f*t_pass)^2 + tiny/passes^2)
let wc = (sin(pi*f*t_clk)/(pi*f*t_clk))^2
let g_p = integ(s_p*wi)
let g_r = integ(s_r*wd)
let g_x = integ(s_x*wx)
let g_long = integ((s_p*wi + s_r*wd - 2*s_x*wx)*pass_sum)
let g_c = integ(s_c*wc)
let g_c_short = integ(s_c*wc*4*sin(pi*f*t_pass)^2)
let g_c_long = integ(s_c*wc*4*sin(passes*pi*f*t_pass)^2)
let mid_p = g_p[200000]
let mid_r = g_r[200000]
let mid_x = g_x[200000]
let mid_long = g_long[200000]
let mid_c = g_c[200000]
let mid_c_short = g_c_short[200000]
let mid_c_long = g_c_long[200000]
set fine = $curplot

* charge variances of one pass and of 32 passes, comparator variances
setplot const
let var_p = low_p + {$fine}.mid_p + high_p
let var_r = low_r + {$fine}.mid_r + high_r
let cov_x = low_x + {$fine}.mid_x + high_x
let var_short = var_p + var_r - 2*cov_x
let var_long = low_long + {$fine}.mid_long + passes*(high_p + high_r - 2*high_x)
let var_c = low_c + {$fine}.mid_c + high_c
let var_c_short = low_c_short + {$fine}.mid_c_short + 2*high_c
let var_c_long = low_c_long + {$fine}.mid_c_long + 2*high_c

* figures
let ip_ua = 1e6*ip
let ir_ua = 1e6*ir
let ip_noise_rms_pa = 1e12*sqrt(var_p)/t_int
let ir_noise_rms_pa = 1e12*sqrt(var_r)/t_deint
let ip_density_1hz_pa_rthz = 1e12*{$spec_p}.onoise_spectrum[0]
let ip_density_100khz_pa_rthz = 1e12*{$spec_p}.onoise_spectrum[250]
let ir_density_1hz_pa_rthz = 1e12*{$spec_r}.onoise_spectrum[0]
let ir_density_100khz_pa_rthz = 1e12*{$spec_r}.onoise_spectrum[250]
let ip_noise_128_lsb = sqrt(var_p)/q_lsb
let ir_noise_128_lsb = sqrt(var_r)/q_lsb
let ip_ir_correlation = cov_x/sqrt(var_p*var_r)
let current_noise_128_lsb = sqrt(var_short)/q_lsb
let current_noise_4096_lsb = sqrt(var_long)/q_lsb
let cmp_trip_offset_mv = 1000*(cmp_trip - 1.8)
let cmp_density_1hz_nv_rthz = 1e9*{$spec_c}.inoise_spectrum[0]
let cmp_density_1mhz_nv_rthz = 1e9*{$spec_c}.inoise_spectrum[300]
let cmp_stage1_gain_db = db({$spec_c}.onoise_spectrum[0]/{$spec_c}.inoise_spectrum[0])
let cmp_noise_uv_rms = 1e6*sqrt(var_c)
let cmp_noise_stage1_band_uv_rms = 1e6*{$total_c}.onoise_total/({$spec_c}.onoise_spectrum[0]/{$spec_c}.inoise_spectrum[0])
let cmp_step_mv = 1000*v_step
let cmp_noise_128_lsb = sqrt(var_c_short)/v_step
let cmp_noise_4096_lsb = sqrt(var_c_long)/v_step
let code_noise_128_lsb = sqrt(current_noise_128_lsb^2 + cmp_noise_128_lsb^2)
let code_noise_4096_lsb = sqrt(current_noise_4096_lsb^2 + cmp_noise_4096_lsb^2)
print ip_ua ir_ua both_error_pct expected_code_128
print ip_density_1hz_pa_rthz ip_density_100khz_pa_rthz ir_density_1hz_pa_rthz ir_density_100khz_pa_rthz
print ip_noise_rms_pa ir_noise_rms_pa ip_noise_128_lsb ir_noise_128_lsb ip_ir_correlation
print current_noise_128_lsb current_noise_4096_lsb
print cmp_trip_offset_mv cmp_stage1_gain_db cmp_density_1hz_nv_rthz cmp_density_1mhz_nv_rthz
print cmp_noise_uv_rms cmp_noise_stage1_band_uv_rms cmp_step_mv
print cmp_noise_128_lsb cmp_noise_4096_lsb
print code_noise_128_lsb code_noise_4096_lsb
.endc
.end
