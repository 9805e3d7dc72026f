* Control DAC: transmission gates steer refp and refn into two 5 kOhm rsil
.subckt dac q qb refp refn dacp dacn vdd vss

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

* DAC resistors
XRp swp dacp vss rsil w=1u l=727u ; the input resistor, so the DAC level tracks it
XRn swn dacn vss rsil w=1u l=727u ; as XRp

* Charge path across each DAC resistor. It moves about 20 fC onto Cf as soon as the switch node
* steps, which is worth about 0.3 ns of loop delay. The bottom plate sits on the driven switch node.
XCp dacp swp cap_cmim w=8.17u l=8.17u ; 100 fF
XCn dacn swn cap_cmim w=8.17u l=8.17u ; as XCp

* wire estimates
Cwgq gq vss 5f ; gq and gqb run past all four gates
Cwgqb gqb vss 5f
Cwswp swp vss 2f
Cwswn swn vss 2f
.ends dac
