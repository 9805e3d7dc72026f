Admittances of the hd2 setup's network without the OTA: DAC resistors parked at vcm and 20 kOhm across each feedback capacitor
.include ../../circuits/integrator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* every pin of the network at vcm, each from a source whose current is read
vup up 0 dc {vdd/2} ac 0
vun un 0 dc {vdd/2} ac 0
vvgp vgp 0 dc {vdd/2} ac 0
vvgn vgn 0 dc {vdd/2} ac 0
voutp outp 0 dc {vdd/2} ac 0
voutn outn 0 dc {vdd/2} ac 0

xnetwork up un vcm vcm vgp vgn outp outn 0 integrator_rc

* DAC parked at vcm, 20 kOhm across each feedback capacitor, as in the hd2 testbench
xrfbp vgp outn 0 rsil w=1u l=2919u
xrfbn vgn outp 0 rsil w=1u l=2919u

.control
op

* Currents into the network are minus the source currents, so each admittance is
* (i(n side) - i(p side)) for a drive of +-0.5 V.

* virtual ground driven
alter @vvgp[acmag] = 0.5
alter @vvgn[acmag] = 0.5
alter @vvgn[acphase] = 180
ac dec 20 1meg 1g
let yvv = i(vvgn) - i(vvgp)
let yuv = i(vun) - i(vup)
let yov = i(voutn) - i(voutp)
let yvv_re = real(yvv)
let yvv_im = imag(yvv)
let yuv_re = real(yuv)
let yuv_im = imag(yuv)
let yov_re = real(yov)
let yov_im = imag(yov)
set wr_singlescale
set wr_vecnames
wrdata network_vg.dat yvv_re yvv_im yuv_re yuv_im yov_re yov_im

* input driven
alter @vvgp[acmag] = 0
alter @vvgn[acmag] = 0
alter @vup[acmag] = 0.5
alter @vun[acmag] = 0.5
alter @vun[acphase] = 180
ac dec 20 1meg 1g
let yvu = i(vvgn) - i(vvgp)
let yvu_re = real(yvu)
let yvu_im = imag(yvu)
wrdata network_in.dat yvu_re yvu_im

* output driven
alter @vup[acmag] = 0
alter @vun[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @voutn[acphase] = 180
ac dec 20 1meg 1g
let yvo = i(vvgn) - i(vvgp)
let yoo = i(voutn) - i(voutp)
let yvo_re = real(yvo)
let yvo_im = imag(yvo)
let yoo_re = real(yoo)
let yoo_im = imag(yoo)
wrdata network_out.dat yvo_re yvo_im yoo_re yoo_im
.endc
.end
