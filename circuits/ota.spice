* Nauta OTA with common-mode feedforward and feedback, sg13_lv

* The inverters are scaled copies of the input inverter (n at L = 2 um, p at L = 1 um, Wp/Wn = 4),
* so the load and CMFF currents follow the input inverters from corner to corner. Wp/Wn = 4 keeps
* the trip point within 3% of vdd/2 at every corner.
.subckt ota_core inp inn outp outn cmff vdd vss

* input inverters, 2.75 mS at ss, 46 and 92 um2 of gate for flicker noise
xmn_inp outn inp vss vss sg13_lv_nmos w=23u l=2u ng=3          $ 2.75 mS with its PMOS at ss, 46 um2 for flicker noise
xmp_inp outn inp vdd vdd sg13_lv_pmos w=92u l=1u ng=10         $ Wp/Wn = 4, 92 um2
xmn_inn outp inn vss vss sg13_lv_nmos w=23u l=2u ng=3          $ as xmn_inp
xmp_inn outp inn vdd vdd sg13_lv_pmos w=92u l=1u ng=10         $ as xmp_inp

* diode loads, 0.11 of an input inverter
* The n device runs at L = 3 um with its width set for the replica current. Its gm then falls
* against the input gm from ss to ff, which raises the cross excess where g_ds rises.
xmn_diodep outp outp vss vss sg13_lv_nmos w=3.6u l=3u ng=1     $ L = 3 um, width for 0.11 of the input current
xmp_diodep outp outp vdd vdd sg13_lv_pmos w=10.12u l=1u ng=2   $ 0.11 of xmp_inp
xmn_dioden outn outn vss vss sg13_lv_nmos w=3.6u l=3u ng=1     $ as xmn_diodep
xmp_dioden outn outn vdd vdd sg13_lv_pmos w=10.12u l=1u ng=2   $ as xmp_diodep

* cross loads, 0.135 of an input inverter
* The excess over the diode pair must stay below the output conductance, or the outputs latch.
xmn_crossp outp outn vss vss sg13_lv_nmos w=3.1u l=2u ng=1     $ 0.135 of xmn_inp, 6.2 um2 for matching
xmp_crossp outp outn vdd vdd sg13_lv_pmos w=12.42u l=1u ng=2   $ 0.135 of xmp_inp
xmn_crossn outn outp vss vss sg13_lv_nmos w=3.1u l=2u ng=1     $ as xmn_crossp
xmp_crossn outn outp vdd vdd sg13_lv_pmos w=12.42u l=1u ng=2   $ as xmp_crossp

* CMFF sense, 0.0117 per input
xmn_sensep cmff inp vss vss sg13_lv_nmos w=0.27u l=2u ng=1     $ 0.0117 of xmn_inp
xmp_sensep cmff inp vdd vdd sg13_lv_pmos w=1.08u l=1u ng=1     $ 0.0117 of xmp_inp
xmn_sensen cmff inn vss vss sg13_lv_nmos w=0.27u l=2u ng=1     $ as xmn_sensep
xmp_sensen cmff inn vdd vdd sg13_lv_pmos w=1.08u l=1u ng=1     $ as xmp_sensep

* CMFF diode, 0.0075, a gain of 3 onto cmff
* It is this small because its conductance divides the CMFB loop gain.
xmn_cmff cmff cmff vss vss sg13_lv_nmos w=0.17u l=2u ng=1      $ 0.0075 of xmn_inp
xmp_cmff cmff cmff vdd vdd sg13_lv_pmos w=0.69u l=1u ng=1      $ 0.0075 of xmp_inp

* helper pair, 0.32, so that 2 x 0.0117 x 0.32/0.0075 = 1 returns the input current
xmn_helperp outp cmff vss vss sg13_lv_nmos w=7.36u l=2u ng=1   $ 0.32 of xmn_inp
xmp_helperp outp cmff vdd vdd sg13_lv_pmos w=29.44u l=1u ng=3  $ 0.32 of xmp_inp
xmn_helpern outn cmff vss vss sg13_lv_nmos w=7.36u l=2u ng=1   $ as xmn_helperp
xmp_helpern outn cmff vdd vdd sg13_lv_pmos w=29.44u l=1u ng=3  $ as xmp_helperp

* wire estimate
cwire_outp outp vss 5f
cwire_outn outn vss 5f
cwire_cmff cmff vss 2f
.ends ota_core

* CMFB amplifier, output common mode against vcm, current into cmff
.subckt ota_cmfb outp outn vcm cmfb vdd vss

* common-mode sense, 200 kOhm and 120 fF each side
* We average with resistors because a transistor pair in weak inversion follows the larger
* output, which turns the signal swing into a common-mode step at twice the signal frequency.
xravgp outp sense vss rppd w=0.5u l=385u                       $ 200 kOhm, 5 uS on each output
xravgn outn sense vss rppd w=0.5u l=385u                       $ as xravgp
xcavgp outp sense cap_cmim w=9u l=9u                           $ 120 fF, carries the sense past its RC pole
xcavgn outn sense cap_cmim w=9u l=9u                           $ as xcavgp

* tail bias, 16 uA set by rppd, mirrored 1:10
xrbias vdd nbias vss rppd w=0.5u l=90u                         $ 16 uA at tt
xmn_bias nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1       $ diode of the 1:10 tail mirror
xmn_tail tail nbias vss vss sg13_lv_nmos w=20u l=1u ng=4       $ 168 uA at tt, for a 50 MHz loop crossing

* pair
xmn_sense mirror sense tail vss sg13_lv_nmos w=40u l=0.5u ng=4 $ weak inversion, headroom over the tail at ss
xmn_ref cmfb vcm tail vss sg13_lv_nmos w=40u l=0.5u ng=4       $ as xmn_sense

* mirror load
xmp_mirror mirror mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=4  $ mirror pole well above the loop crossing
xmp_out cmfb mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=4       $ as xmp_mirror

* wire estimate
cwire_sense sense vss 2f
cwire_nbias nbias vss 2f
cwire_tail tail vss 2f
cwire_mirror mirror vss 2f
.ends ota_cmfb

.subckt ota inp inn outp outn vcm cmfb cmff vdd vss
xcore inp inn outp outn cmff vdd vss ota_core
xcmfb outp outn vcm cmfb vdd vss ota_cmfb
.ends ota
