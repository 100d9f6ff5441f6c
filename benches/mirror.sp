* current mirrors: ratio error of each output at the voltage it sees in its block
* Xtail is the QVCO's tail mirror: 100 uA from IBIAS into IN, and each output held at the 0.25 V
* of a coupling pair's tail node. Xload is the LDO error amplifier's hv pMOS load, 10 uA a side
* from the LDO's 3.3 V input, with its output held at its input's voltage as at balance.
* The IBIAS source hangs from VCC as in the QVCO's testbench. Being ideal, it makes the figures
* independent of the supply, and the LDO's input stays at 3.3 V at every corner.

Xtail tin tout1 tout2 0 0 mirror_lvn_w10_l1_f8_r60x60_id_d1_p41_s
Vcc vcc 0 dc {vdd}
Ibias vcc tbias dc 100u
Vtin tbias tin dc 0
Vtout1 tout1 0 dc 0.25
Vtout2 tout2 0 dc 0.25

Xload lin lout vldo vldo mirror_hvp_w5_l2_f4_r1_id_d1_p2
Vldo vldo 0 dc 3.3
Iload lsink 0 dc 10u
Vlin lin lsink dc 0
Elout lbal 0 lin 0 1
Vlout lbal lout dc 0

.control
op

let tail_iin_ua = i(vtin) * 1e6
let tail_iout1_ma = -i(vtout1) * 1e3
let tail_iout2_ma = -i(vtout2) * 1e3
let tail_vgs_v = v(tin)
let tail_out1_error_pct = 100 * (-i(vtout1) / (60 * i(vtin)) - 1)
let tail_out2_error_pct = 100 * (-i(vtout2) / (60 * i(vtin)) - 1)
let ldo_iin_ua = i(vlin) * 1e6
let ldo_iout_ua = -i(vlout) * 1e6
let ldo_vsg_v = v(vldo) - v(lin)
let ldo_out1_error_pct = 100 * (-i(vlout) / i(vlin) - 1)
print tail_iin_ua tail_iout1_ma tail_iout2_ma tail_vgs_v tail_out1_error_pct tail_out2_error_pct
print ldo_iin_ua ldo_iout_ua ldo_vsg_v ldo_out1_error_pct

* Each output is judged under one name, so the name is printed once for each.
let ratio_error_pct = tail_out1_error_pct
print ratio_error_pct
let ratio_error_pct = tail_out2_error_pct
print ratio_error_pct
let ratio_error_pct = ldo_out1_error_pct
print ratio_error_pct
quit
.endc
.end
