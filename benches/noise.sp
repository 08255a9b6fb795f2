* Output noise of VREF in normal mode
.param tccode=4 ocode=8 rdrv=1k
.include spice/keiro_vref.spice
VDD vdd 0 dc {vdd} ac 1
.include benches/normal_pins.inc
.include benches/nodeset.inc
.option itl1=500

* One string unit alone, fed by a noiseless 1 uA, to show that the kit's poly resistor is noisy
IRU 0 ru 1u
XRU ru 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.5
BTK tk 0 V=temper+273.15

.control
* Keep the default sparse solver, because KLU gives wrong .noise results
op
let vref_mv = v(vref)*1000
let r_unit = v(ru)/1e-6
echo "vref_mv = $&vref_mv"

* unit resistor against 4kTR at 1 kHz
noise v(ru) VDD lin 1 1k 1k
let ru_nv = onoise_spectrum*1e9
let ru_4ktr_nv = sqrt(4*1.380649e-23*op1.v(tk)*op1.r_unit)*1e9
echo "ru_nv = $&ru_nv"
echo "ru_4ktr_nv = $&ru_4ktr_nv"

* VREF density at three frequencies
* Each noise run makes a plot of its own, so every figure is printed before the next run.
noise v(vref) VDD lin 1 10 10
let nd_10_nv = onoise_spectrum*1e9
echo "nd_10_nv = $&nd_10_nv"
noise v(vref) VDD lin 1 1k 1k
let nd_1k_nv = onoise_spectrum*1e9
echo "nd_1k_nv = $&nd_1k_nv"
noise v(vref) VDD lin 1 100k 100k
let nd_100k_nv = onoise_spectrum*1e9
echo "nd_100k_nv = $&nd_100k_nv"

* integrated VREF noise, flicker band and wide band
noise v(vref) VDD dec 20 0.1 10
let rms_low_uv = onoise_total*1e6
echo "rms_low_uv = $&rms_low_uv"
noise v(vref) VDD dec 20 10 1meg
let rms_band_uv = onoise_total*1e6
let three_sigma_uv = 3*rms_band_uv
echo "rms_band_uv = $&rms_band_uv"
echo "three_sigma_uv = $&three_sigma_uv"

* spectrum of the wide band for the datasheet
setplot noise7
wrdata noise.dat onoise_spectrum
.endc
.end
