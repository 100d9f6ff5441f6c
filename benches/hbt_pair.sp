* hbt pairs: fT at the QVCO's first-cut bias, input offset of the LDO's pair
* Xrf is the QVCO's coupling pair (Nx = 2, 6 mA tail), biased as the Colpitts devices sit: 3 mA a
* device with VCB near 0. Its emitters are held at AC ground and side 1 is driven with an AC
* current, so i(vcrf1) is the common-emitter current gain h21. fT is extrapolated from 50 GHz,
* where |h21| still falls at 20 dB a decade.
* Xdc is the LDO's error-amplifier pair with a 20 uA tail and its collectors 0.5 V below the
* supply. The offset is the input difference at which both collector currents are equal.

Xrf brf1 brf2 crf1 crf2 erf 0 hbt_dpair_nx2_n1_side_d1
Vbrf bias 0 dc 0.9
Lbrf1 bias brf1 1
Lbrf2 bias brf2 1
Iac 0 brf1 dc 0 ac 1
Vcrf1 crf1 0 dc 0.9
Vcrf2 crf2 0 dc 0.9
Irf erf 0 dc 6m
Cerf erf 0 1

Xdc bdc1 bdc2 cdc1 cdc2 edc 0 hbt_dpair_nx1_n32_cc_d1
Vcm bdc2 0 dc 1.0
Vid bdc1 bdc2 dc 0
Vcdc1 cdc1 0 dc {vdd-0.5}
Vcdc2 cdc2 0 dc {vdd-0.5}
Idc edc 0 dc 20u

.control
ac lin 1 50e9 50e9
let h21 = mag(i(vcrf1))
let ft_ghz = 50 * h21
print ft_ghz

dc vid -20m 20m 0.02m
let balance = i(vcdc1) - i(vcdc2)
meas dc vos when balance=0
let offset_mv = vos * 1000
print offset_mv
meas dc ic_balance find i(vcdc1) when balance=0
let ic_dc_ua = -ic_balance * 1e6
print ic_dc_ua
quit
.endc
.end
