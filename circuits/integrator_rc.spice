* Integrator network: input and DAC resistors, feedback capacitors and the DAC's charge path
.subckt integrator_rc inp inn swp swn vgp vgn outp outn vss

* Each resistor is eight rsil segments in series, listed as drawn in layout/integrator_rc.tcl so
* that a schematic run has the same sixteen heads.

* input resistors, 5.0 kOhm at tt
xrinp_0 inp     rinp_1  vss rsil w=1u l=89.78u   $ 616 Ohm body and two 4.5 Ohm heads, for 8.5 ns with the extracted Cf
xrinp_1 rinp_1  rinp_2  vss rsil w=1u l=89.78u
xrinp_2 rinp_2  rinp_3  vss rsil w=1u l=89.78u
xrinp_3 rinp_3  rinp_4  vss rsil w=1u l=89.78u
xrinp_4 rinp_4  rinp_5  vss rsil w=1u l=89.78u
xrinp_5 rinp_5  rinp_6  vss rsil w=1u l=89.78u
xrinp_6 rinp_6  rinp_7  vss rsil w=1u l=89.78u
xrinp_7 rinp_7  vgp     vss rsil w=1u l=89.78u
xrinn_0 inn     rinn_1  vss rsil w=1u l=89.78u   $ as xrinp
xrinn_1 rinn_1  rinn_2  vss rsil w=1u l=89.78u
xrinn_2 rinn_2  rinn_3  vss rsil w=1u l=89.78u
xrinn_3 rinn_3  rinn_4  vss rsil w=1u l=89.78u
xrinn_4 rinn_4  rinn_5  vss rsil w=1u l=89.78u
xrinn_5 rinn_5  rinn_6  vss rsil w=1u l=89.78u
xrinn_6 rinn_6  rinn_7  vss rsil w=1u l=89.78u
xrinn_7 rinn_7  vgn     vss rsil w=1u l=89.78u

* DAC resistors from the switch nodes, the same as the input resistors so that the DAC level
* tracks them
xrdacp_0 swp    rdacp_1 vss rsil w=1u l=89.78u
xrdacp_1 rdacp_1 rdacp_2 vss rsil w=1u l=89.78u
xrdacp_2 rdacp_2 rdacp_3 vss rsil w=1u l=89.78u
xrdacp_3 rdacp_3 rdacp_4 vss rsil w=1u l=89.78u
xrdacp_4 rdacp_4 rdacp_5 vss rsil w=1u l=89.78u
xrdacp_5 rdacp_5 rdacp_6 vss rsil w=1u l=89.78u
xrdacp_6 rdacp_6 rdacp_7 vss rsil w=1u l=89.78u
xrdacp_7 rdacp_7 vgp    vss rsil w=1u l=89.78u
xrdacn_0 swn    rdacn_1 vss rsil w=1u l=89.78u
xrdacn_1 rdacn_1 rdacn_2 vss rsil w=1u l=89.78u
xrdacn_2 rdacn_2 rdacn_3 vss rsil w=1u l=89.78u
xrdacn_3 rdacn_3 rdacn_4 vss rsil w=1u l=89.78u
xrdacn_4 rdacn_4 rdacn_5 vss rsil w=1u l=89.78u
xrdacn_5 rdacn_5 rdacn_6 vss rsil w=1u l=89.78u
xrdacn_6 rdacn_6 rdacn_7 vss rsil w=1u l=89.78u
xrdacn_7 rdacn_7 vgn    vss rsil w=1u l=89.78u

* Charge path across each DAC resistor. It moves about 20 fC onto Cf as soon as the switch node
* steps, which is worth about 0.3 ns of loop delay. The bottom plate sits on the driven switch node.
xcdacp vgp swp cap_cmim w=8.17u l=8.17u       $ 100 fF
xcdacn vgn swn cap_cmim w=8.17u l=8.17u       $ as xcdacp

* Feedback capacitors, 1.7 pF each as four units. The kit's cap_cmim stops at 30 um a side, and
* the units of the two sides are interleaved in the layout.
xcfp_0 vgp outn cap_cmim w=30u l=9.33u        $ 423.0 fF, 1.70 pF a side with 8 fF of extracted wiring
xcfp_1 vgp outn cap_cmim w=30u l=9.33u
xcfp_2 vgp outn cap_cmim w=30u l=9.33u
xcfp_3 vgp outn cap_cmim w=30u l=9.33u
xcfn_0 vgn outp cap_cmim w=30u l=9.33u        $ as xcfp_0
xcfn_1 vgn outp cap_cmim w=30u l=9.33u
xcfn_2 vgn outp cap_cmim w=30u l=9.33u
xcfn_3 vgn outp cap_cmim w=30u l=9.33u
.ends integrator_rc
