* active-RC integrator around the OTA

.subckt integrator inp inn vgp vgn outp outn vcm vdd vss
* signoff replaces the cell ota with its own netlist but keeps ota_core and ota_cmfb, so the
* schematic is read in here, where those two stay local and clash with nothing.
.include ota.spice

* CMFB output onto the core's common-mode node
xota vgp vgn outp outn vcm cmff cmff vdd vss ota
xnetwork inp inn vgp vgn outp outn vss integrator_rc
.ends integrator

* The loop testbenches cut the OTA outputs and place this network themselves.
.subckt integrator_rc inp inn vgp vgn outp outn vss

* input resistors, 5 kOhm
xrinp inp vgp vss rsil w=1u l=727u            $ 5.0 kOhm at tt, from the state bench replica
xrinn inn vgn vss rsil w=1u l=727u            $ as xrinp

* feedback capacitors, 1.7 pF
xcfp vgp outn cap_cmim w=33.61u l=33.61u      $ 1.7 pF at 1.5 fF/um2
xcfn vgn outp cap_cmim w=33.61u l=33.61u      $ as xcfp

* wire estimate
cwire_vgp vgp vss 2f
cwire_vgn vgn vss 2f
.ends integrator_rc
