* varactor arrays: C and Q at 60 GHz over the tuning voltage
* Gates at 0.52 vdd as in the QVCO, tuning node stepped from 0.1 V to 1.9 V.
* Xarray is the QVCO's first-cut array, Xunit a single finger for the schematic compare.

Xarray garray t 0 varactor_w2_l013_f64_d1_r16
Xunit gunit t 0 varactor_w2_l013_f1_d1_r16
Varray garray 0 dc {0.52*vdd} ac 1
Vunit gunit 0 dc {0.52*vdd} ac 1
Vt t 0 dc 0.1

.control
set appendwrite
set wr_singlescale
foreach vtune 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9
  alter vt dc = $vtune
  ac lin 1 60e9 60e9
  let vtune = 0*frequency + $vtune
  let array = -i(varray)
  let unit = -i(vunit)
  wrdata varactor.dat vtune array unit
end
quit
.endc
.end
