
* active-RC integrator around the OTA

.subckt integrator inp inn vgp vgn outp outn vcm vdd vss
* The OTA's schematic is read in here, inside the integrator, so that its definitions are local
* to it: a deck run alone uses them. signoff drops this copy of the cell ota and simulates its own
* (the schematic or the extraction), and since ota_core and ota_cmfb stay local here, they do not
* redefine the cell's subcircuits.
.include ota.spice

* The CMFB amplifier's output (cmfb port) drives the core's common-mode node (cmff port):
* one net, cmff, on both ports.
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
