* StrongARM comparator with NAND SR latch

.subckt comparator inp inn clk q qb vdd vss

* clocked tail
XMT tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4        $ small drop at ss, -20 C, 1.14 V

* input pair
XM1 xa inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4          $ 4 um2 for offset, about 35 fF in evaluation
XM2 xb inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4          $ matches XM1

* cross-coupled latch
XM3 ya yb xa vss sg13_lv_nmos w=3u l=0.4u ng=2             $ long enough to keep its offset below the pair's
XM4 yb ya xb vss sg13_lv_nmos w=3u l=0.4u ng=2             $ matches XM3
XM5 ya yb vdd vdd sg13_lv_pmos w=2u l=0.4u ng=2            $ long, so its 2 nm length draw adds little offset
XM6 yb ya vdd vdd sg13_lv_pmos w=2u l=0.4u ng=2            $ matches XM5

* precharge while clk is low
XM7 ya clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ settles well within the 2.5 ns reset
XM8 yb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ as XM7
XM9 xa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ clears the previous decision from xa
XM10 xb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       $ as XM9

* output buffers
* The SR latch's gate load on ya and yb depends on the stored decision, which gave a decision
* memory of about a millivolt at ff. These inverters are reset every cycle, so their load is not.
* From about 5 mV up the loser's y dips below their trip point only briefly, and its SR input
* stays above 1 V. At 1.4 mV and below it lingers near the trip point, and both SR inputs can fall
* under vdd/2 together (for up to 0.17 ns at ff), which glitches the idle output high. The
* flip-flop samples d half a clock later.
XM11 yai ya vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      $ minimum, light load on ya
XM12 yai ya vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1       $ trip point a little above vdd/2
XM13 ybi yb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      $ as XM11
XM14 ybi yb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1       $ as XM12
XM15 sn yai vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1       $ drives one NAND input
XM16 sn yai vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ restores sn during reset only
XM17 rn ybi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1       $ as XM15
XM18 rn ybi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ as XM16

* SR latch, set by sn low, reset by rn low
XM19 q sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ sets q against the flip-flop's D load
XM20 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ holds q through reset
XM21 q qb sa vss sg13_lv_nmos w=1u l=0.13u ng=1            $ stacked pair, twice the single width
XM22 sa sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ as XM21
XM23 qb rn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ mirror of XM19
XM24 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ mirror of XM20
XM25 qb q sb vss sg13_lv_nmos w=1u l=0.13u ng=1            $ mirror of XM21
XM26 sb rn vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ mirror of XM22

.ends comparator
