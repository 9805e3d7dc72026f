* active-RC integrator around the OTA

.subckt integrator inp inn swp swn vgp vgn outp outn vcm vdd vss
* signoff replaces the cell ota with its own netlist but keeps ota_core and ota_cmfb, so the
* schematic is read in here, where those two stay local and clash with nothing.
.include ota.spice
.include integrator_rc.spice

* CMFB output onto the core's common-mode node
xota vgp vgn outp outn vcm cmff cmff vdd vss ota
xnetwork inp inn swp swn vgp vgn outp outn vss integrator_rc
.ends integrator
