* probes of the tapped test loop
Xdut la lb 0 tap_case
Vdrive la 0 dc 0 ac 1
Rload lb 0 50

.control
ac lin 1 60e9 60e9
let tap = v(xdut.x1.c)
let drive = i(vdrive)
print tap drive v(la, lb)
quit
.endc
.end
