* Nauta OTA with common-mode feedforward and feedback, sg13_lv

* The input, sense, CMFF and helper inverters are scaled copies of one inverter (n at L = 2 um,
* p at L = 1 um, Wp/Wn = 4), so their currents follow the input inverters from corner to corner.
* Wp/Wn = 4 keeps the trip point within 3% of vdd/2 at every corner.
.subckt ota_core inp inn outp outn cmff vdd vss

* input inverters, 2.6 mS at ss and 85 C, where gm is lowest
xmn_inp outn inp vss vss sg13_lv_nmos w=27.6u l=2u ng=4        $ 1.2 x the first cut for the slow hot UGF, 55 um2, even fingers to interleave
xmp_inp outn inp vdd vdd sg13_lv_pmos w=110.4u l=1u ng=12      $ Wp/Wn = 4, 110 um2, even fingers to interleave
xmn_inn outp inn vss vss sg13_lv_nmos w=27.6u l=2u ng=4        $ as xmn_inp
xmp_inn outp inn vdd vdd sg13_lv_pmos w=110.4u l=1u ng=12      $ as xmp_inp

* diode loads, 0.0275 of an input inverter
* The loads are small because the cross pair's compression over the output swing grows with its
* size, and at ff that set HD2 under mismatch. They run shorter than the inputs to keep gate off
* the outputs, and the n device is longer than the cross n, so its gm falls against the input gm
* from ss to ff, which raises the cross excess where g_ds rises.
xmn_diodep outp outp vss vss sg13_lv_nmos w=0.72u l=2u ng=1     $ L = 2 um, width for 0.0275 of the input current
xmp_diodep outp outp vdd vdd sg13_lv_pmos w=2.43u l=0.8u ng=2   $ 0.0275 of xmp_inp at L = 0.8 um
xmn_dioden outn outn vss vss sg13_lv_nmos w=0.72u l=2u ng=1     $ as xmn_diodep
xmp_dioden outn outn vdd vdd sg13_lv_pmos w=2.43u l=0.8u ng=2   $ as xmp_diodep

* cross loads, 0.05 of an input inverter
* The excess over the diode pair must stay below the output conductance, or the outputs latch.
xmn_crossp outp outn vss vss sg13_lv_nmos w=1.04u l=1.5u ng=1   $ 0.05 of xmn_inp at L = 1.5 um
xmp_crossp outp outn vdd vdd sg13_lv_pmos w=4.41u l=0.8u ng=2   $ 0.05 of xmp_inp at L = 0.8 um
xmn_crossn outn outp vss vss sg13_lv_nmos w=1.04u l=1.5u ng=1   $ as xmn_crossp
xmp_crossn outn outp vdd vdd sg13_lv_pmos w=4.41u l=0.8u ng=2   $ as xmp_crossp

* CMFF sense, 0.0134 per input
xmn_sensep cmff inp vss vss sg13_lv_nmos w=0.37u l=2u ng=1      $ 0.0134 of xmn_inp
xmp_sensep cmff inp vdd vdd sg13_lv_pmos w=1.48u l=1u ng=1      $ 0.0134 of xmp_inp
xmn_sensen cmff inn vss vss sg13_lv_nmos w=0.37u l=2u ng=1      $ as xmn_sensep
xmp_sensen cmff inn vdd vdd sg13_lv_pmos w=1.48u l=1u ng=1      $ as xmp_sensep

* CMFF diode, 0.0075, a gain of 3.6 onto cmff
* It is this small because its conductance divides the CMFB loop gain.
xmn_cmff cmff cmff vss vss sg13_lv_nmos w=0.21u l=2u ng=1       $ 0.0075 of xmn_inp
xmp_cmff cmff cmff vdd vdd sg13_lv_pmos w=0.83u l=1u ng=1       $ 0.0075 of xmp_inp

* helper pair, 0.28, so that 2 x 0.0134 x 0.28/0.0075 = 1 returns the input current
xmn_helperp outp cmff vss vss sg13_lv_nmos w=7.72u l=2u ng=1    $ 0.28 of xmn_inp, small for its drain on the output
xmp_helperp outp cmff vdd vdd sg13_lv_pmos w=30.9u l=1u ng=3    $ 0.28 of xmp_inp
xmn_helpern outn cmff vss vss sg13_lv_nmos w=7.72u l=2u ng=1    $ as xmn_helperp
xmp_helpern outn cmff vdd vdd sg13_lv_pmos w=30.9u l=1u ng=3    $ as xmp_helperp
.ends ota_core

* CMFB amplifier, output common mode against vcm, current into cmff
.subckt ota_cmfb outp outn vcm cmfb vdd vss

* common-mode sense, 200 kOhm and 96 fF each side
* We average with resistors because a transistor pair in weak inversion follows the larger
* output, which turns the signal swing into a common-mode step at twice the signal frequency.
xravgp outp sense vss rppd w=0.5u l=385u                       $ 200 kOhm, 5 uS on each output
xravgn outn sense vss rppd w=0.5u l=385u                       $ as xravgp
xcavgp outp sense cap_cmim w=8u l=8u                           $ 96 fF, carries the sense past its RC pole
xcavgn outn sense cap_cmim w=8u l=8u                           $ as xcavgp

* tail bias, 18 uA set by rppd, mirrored 1:14
xrbias vdd nbias vss rppd w=0.5u l=90u                         $ 18 uA at tt
xmn_bias nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1       $ diode of the 1:14 tail mirror
xmn_tail tail nbias vss vss sg13_lv_nmos w=28u l=1u ng=4       $ 1:14, 248 uA at tt, for a 50 MHz loop crossing at ff

* pair
xmn_sense mirror sense tail vss sg13_lv_nmos w=40u l=0.5u ng=4 $ weak inversion, headroom over the tail at ss
xmn_ref cmfb vcm tail vss sg13_lv_nmos w=40u l=0.5u ng=4       $ as xmn_sense

* mirror load
xmp_mirror mirror mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=4  $ mirror pole well above the loop crossing
xmp_out cmfb mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=4       $ as xmp_mirror
.ends ota_cmfb

.subckt ota inp inn outp outn vcm cmfb cmff vdd vss
xcore inp inn outp outn cmff vdd vss ota_core
xcmfb outp outn vcm cmfb vdd vss ota_cmfb
.ends ota
