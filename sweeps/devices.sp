gm/ID sweep of sg13_lv devices at the candidate lengths
* Each device sits at vgs = vds = vdd/2, W = 10 um, which is where the OTA's inverters are biased.

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}

* nmos, source at ground
xn05 mid mid 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
xn10 mid mid 0 0 sg13_lv_nmos w=10u l=1u ng=1
xn20 mid mid 0 0 sg13_lv_nmos w=10u l=2u ng=1
xn30 mid mid 0 0 sg13_lv_nmos w=10u l=3u ng=1

* pmos, source at the supply
xp05 mid mid vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
xp10 mid mid vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xp20 mid mid vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xp30 mid mid vdd vdd sg13_lv_pmos w=10u l=3u ng=1

.control
op
let j_n05 = abs(@n.xn05.nsg13_lv_nmos[ids])/10*1e6
let gmid_n05 = @n.xn05.nsg13_lv_nmos[gm]/abs(@n.xn05.nsg13_lv_nmos[ids])
let gmgds_n05 = @n.xn05.nsg13_lv_nmos[gm]/@n.xn05.nsg13_lv_nmos[gds]
let cgg_n05 = abs(@n.xn05.nsg13_lv_nmos[cgg])*1e15
print j_n05 gmid_n05 gmgds_n05 cgg_n05
let j_n10 = abs(@n.xn10.nsg13_lv_nmos[ids])/10*1e6
let gmid_n10 = @n.xn10.nsg13_lv_nmos[gm]/abs(@n.xn10.nsg13_lv_nmos[ids])
let gmgds_n10 = @n.xn10.nsg13_lv_nmos[gm]/@n.xn10.nsg13_lv_nmos[gds]
let cgg_n10 = abs(@n.xn10.nsg13_lv_nmos[cgg])*1e15
print j_n10 gmid_n10 gmgds_n10 cgg_n10
let j_n20 = abs(@n.xn20.nsg13_lv_nmos[ids])/10*1e6
let gmid_n20 = @n.xn20.nsg13_lv_nmos[gm]/abs(@n.xn20.nsg13_lv_nmos[ids])
let gmgds_n20 = @n.xn20.nsg13_lv_nmos[gm]/@n.xn20.nsg13_lv_nmos[gds]
let cgg_n20 = abs(@n.xn20.nsg13_lv_nmos[cgg])*1e15
print j_n20 gmid_n20 gmgds_n20 cgg_n20
let j_n30 = abs(@n.xn30.nsg13_lv_nmos[ids])/10*1e6
let gmid_n30 = @n.xn30.nsg13_lv_nmos[gm]/abs(@n.xn30.nsg13_lv_nmos[ids])
let gmgds_n30 = @n.xn30.nsg13_lv_nmos[gm]/@n.xn30.nsg13_lv_nmos[gds]
let cgg_n30 = abs(@n.xn30.nsg13_lv_nmos[cgg])*1e15
print j_n30 gmid_n30 gmgds_n30 cgg_n30

let j_p05 = abs(@n.xp05.nsg13_lv_pmos[ids])/10*1e6
let gmid_p05 = @n.xp05.nsg13_lv_pmos[gm]/abs(@n.xp05.nsg13_lv_pmos[ids])
let gmgds_p05 = @n.xp05.nsg13_lv_pmos[gm]/@n.xp05.nsg13_lv_pmos[gds]
let cgg_p05 = abs(@n.xp05.nsg13_lv_pmos[cgg])*1e15
print j_p05 gmid_p05 gmgds_p05 cgg_p05
let j_p10 = abs(@n.xp10.nsg13_lv_pmos[ids])/10*1e6
let gmid_p10 = @n.xp10.nsg13_lv_pmos[gm]/abs(@n.xp10.nsg13_lv_pmos[ids])
let gmgds_p10 = @n.xp10.nsg13_lv_pmos[gm]/@n.xp10.nsg13_lv_pmos[gds]
let cgg_p10 = abs(@n.xp10.nsg13_lv_pmos[cgg])*1e15
print j_p10 gmid_p10 gmgds_p10 cgg_p10
let j_p20 = abs(@n.xp20.nsg13_lv_pmos[ids])/10*1e6
let gmid_p20 = @n.xp20.nsg13_lv_pmos[gm]/abs(@n.xp20.nsg13_lv_pmos[ids])
let gmgds_p20 = @n.xp20.nsg13_lv_pmos[gm]/@n.xp20.nsg13_lv_pmos[gds]
let cgg_p20 = abs(@n.xp20.nsg13_lv_pmos[cgg])*1e15
print j_p20 gmid_p20 gmgds_p20 cgg_p20
let j_p30 = abs(@n.xp30.nsg13_lv_pmos[ids])/10*1e6
let gmid_p30 = @n.xp30.nsg13_lv_pmos[gm]/abs(@n.xp30.nsg13_lv_pmos[ids])
let gmgds_p30 = @n.xp30.nsg13_lv_pmos[gm]/@n.xp30.nsg13_lv_pmos[gds]
let cgg_p30 = abs(@n.xp30.nsg13_lv_pmos[cgg])*1e15
print j_p30 gmid_p30 gmgds_p30 cgg_p30

.endc
.end
