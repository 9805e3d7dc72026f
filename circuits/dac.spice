* Control DAC switches: transmission gates steer refp and refn onto the DAC resistors' switch ends
.subckt dac q qb refp refn swp swn vdd vss

* gate drivers
Xdrvq gq q vdd vss sg13g2_buf_16 ; 0.23 pF of gates each, 0.2 ns from q at ss
Xdrvqb gqb qb vdd vss sg13g2_buf_16 ; matches the gq driver

* All four gates get the same NMOS and PMOS, which makes the gq and gqb edges couple equal
* charge into swp and swn. With gates sized per reference, swp - swn overshot to 0.86 V at each switch.

* q high: refn to swp, refp to swn
XM1 refn gq swp vss sg13_lv_nmos w=32u l=0.13u ng=8 ; 200 Ohm at vcm - 100 mV, ss -20 C
XM2 refn gqb swp vdd sg13_lv_pmos w=96u l=0.13u ng=24 ; 200 Ohm at vcm + 100 mV, ss -20 C
XM3 refp gq swn vss sg13_lv_nmos w=32u l=0.13u ng=8 ; as XM1
XM4 refp gqb swn vdd sg13_lv_pmos w=96u l=0.13u ng=24 ; as XM2

* q low: refp to swp, refn to swn
XM5 refp gqb swp vss sg13_lv_nmos w=32u l=0.13u ng=8 ; as XM1
XM6 refp gq swp vdd sg13_lv_pmos w=96u l=0.13u ng=24 ; as XM2
XM7 refn gqb swn vss sg13_lv_nmos w=32u l=0.13u ng=8 ; as XM1
XM8 refn gq swn vdd sg13_lv_pmos w=96u l=0.13u ng=24 ; as XM2

* wire estimates
Cwgq gq vss 5f ; gq and gqb run past all four gates
Cwgqb gqb vss 5f
.ends dac
