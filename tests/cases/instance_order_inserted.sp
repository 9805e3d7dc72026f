The same three nmos with one more placed ahead of them
vgate gate 0 0.6
vdrain0 drain0 0 0.6
vdrain1 drain1 0 0.6
vdrain2 drain2 0 0.6
vdrain3 drain3 0 0.6

xm0 drain0 gate 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xm1 drain1 gate 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xm2 drain2 gate 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xm3 drain3 gate 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

.control
op
print i(vdrain0) i(vdrain1) i(vdrain2) i(vdrain3)
.endc
.end
