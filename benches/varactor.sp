* varactor arrays: C and Q at 60 GHz over the gate-to-channel voltage
* Gates at 0.52 vdd as in the QVCO. The tuning node follows the gate so that the gate-to-channel
* voltage runs from -0.9 V to 0.9 V at every supply, as the specification defines the rows.
* Xarray is the QVCO's first-cut array, Xunit a single finger for the schematic compare.

Xarray garray t 0 varactor_w2_l013_f64_d1_r16
Xunit gunit t 0 varactor_w2_l013_f1_d1_r16
Varray garray 0 dc {0.52*vdd} ac 1
Vunit gunit 0 dc {0.52*vdd} ac 1
Vgate gdc 0 dc {0.52*vdd}
Vgc gc 0 dc 0
Et t 0 gdc gc 1

.control
set appendwrite
set wr_singlescale
foreach vgc -0.9 -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  alter vgc dc = $vgc
  ac lin 1 60e9 60e9
  let vgc = 0*frequency + $vgc
  let array = -i(varray)
  let unit = -i(vunit)
  wrdata varactor.dat vgc array unit
end
quit
.endc
.end
