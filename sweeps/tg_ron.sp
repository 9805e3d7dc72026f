DAC transmission gate on-resistance across the reference range

* one gate of the DAC size, fully on
.param vcm={vdd/2}
.csparam vlow={vdd/2-0.1}
.csparam vhigh={vdd/2+0.1}
Vdd vdd 0 {vdd}
Vpass a 0 {vcm}
Vdrop a b 1m
XMN a vdd m 0 sg13_lv_nmos w=32u l=0.13u ng=8 ; as each DAC gate NMOS
XMP a 0 m vdd sg13_lv_pmos w=96u l=0.13u ng=24 ; as each DAC gate PMOS
Vsense m b 0

* each device on its own
Bcopy c 0 v=v(a)
Vdropn c mn 1m
XMN1 c vdd mn 0 sg13_lv_nmos w=32u l=0.13u ng=8 ; as XMN
Vdropp c mp 1m
XMP1 c 0 mp vdd sg13_lv_pmos w=96u l=0.13u ng=24 ; as XMP

.control
dc Vpass $&vlow $&vhigh 2m
let ron = 1m/i(Vsense)
let ron_n = -1m/i(Vdropn)
let ron_p = -1m/i(Vdropp)

* refn path at vcm - 100 mV, refp path at vcm + 100 mV
meas dc ron_refn find ron at=$&vlow
meas dc ron_refp find ron at=$&vhigh
meas dc ron_n_refn find ron_n at=$&vlow
meas dc ron_p_refp find ron_p at=$&vhigh
meas dc ron_worst max ron
print v(a) ron ron_n ron_p > tg_ron.txt
.endc
.end
