.include integrator.spice
.include comparator.spice
.include dac.spice

* First integrator slice: integrator, comparator, retiming flip-flop and control DAC
.subckt slice inp inn refp refn vcm clk rst_b q qb outp outn vdd vss

Xint inp inn swp swn vgp vgn outp outn vcm vdd vss integrator

* Sample on the rising edge, delayed. The delay cell moves the sample about 0.37 ns closer to the
* DAC's switching, which shortens the loop delay that the state swing needs at bcs passives and -20 C.
Xclkdly clkd clk vdd vss sg13g2_dlygate4sd3_1 ; shortest kit delay cell, 0.37 ns typical in the kit's liberty
Xclkbuf clkc clkd vdd vss sg13g2_buf_2 ; comparator tail and precharge gates, about 20 fF
Xcmp outp outn clkc d db vdd vss comparator

* Retime on the falling edge. The flip-flop inverter takes the clock port directly,
* because the clock buffer delay would come straight out of the 0.8 ns DAC budget.
Xclkinv clkff clk vdd vss sg13g2_inv_1 ; one clock pin
Xff q qb clkff d rst_b vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset and both outputs

Xdac q qb refp refn swp swn vdd vss dac

* wire estimates
Cwclkd clkd vss 2f
Cwclkc clkc vss 2f
Cwclkff clkff vss 2f
Cwd d vss 2f
Cwdb db vss 2f
Cwq q vss 2f
Cwqb qb vss 2f
Cwswp swp vss 2f
Cwswn swn vss 2f
.ends slice
