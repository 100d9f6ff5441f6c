* current mirrors: ratio error of each output over the voltages it sees in its block
* Xtail is the QVCO's tail, the servo mirror, with 100 uA from IBIAS and each output held at the
* coupling pair's tail voltage, 0.25 V to 0.40 V, then stepped by 50 mV. Xloop is the same servo
* built of its parts, for its two loop gains, which need injection points inside. Xload is the
* LDO error amplifier's hv pMOS load, 10 uA a side from the LDO's 3.3 V input, with its output
* held at its input's voltage as at balance. The IBIAS source hangs from VCC as in the QVCO's testbench. Being ideal, it makes the
* figures independent of the supply, and the LDO's input stays at 3.3 V at every corner.

* SERVO FOR THE LOOP GAINS
* The servo's own wiring, with a zero-volt source and a zero current source at the input of each
* loop: the follower's base (xb) and the pair's reference input (db). The reference unit's drain
* (d) is held at the tails' mean (tf) by the pMOS pair, which drives the cascode's gate (vc).
* IBIAS enters at its cascode, and its follower drives the gate bus (g) with the array's four
* pull-down units.
.subckt tail_servo_loop IBIAS OUT1 OUT2 VCC VSS
Xarray g OUT1 OUT2 g d VSS VSS mirror_lvn_w10_l05_f2_r60x60x4_id_d1_p42_s_o
Xpair a tf vc db sp VCC mospair_lvp_w5_l05_f2_d1
Xload a vc VSS VSS mirror_lvn_w1_l1_f2_r1_id_d1_p1
Xcascode IBIAS vc IBIAS vc d VSS mospair_lvn_w5_l05_f2_d1
Xfollower xb g col col g VSS hbt_dpair_nx1_n1_side_d0
Xcollector VCC col VSS rppd_w2_l11p3_s1_d1
Xzero IBIAS z VSS rppd_w2_l10p6_s1_d1
Xzerocap z VSS cmim_w22p2_l22p2_r1_c2_d0
Xbias VCC sp VSS rppd_w1_l29_s3_d1
Xsense1 OUT1 tf VSS rppd_w2_l7p5_s1_d1
Xsense2 OUT2 tf VSS rppd_w2_l7p5_s1_d1
Xfeed tf vc cmim_w14_l14_r1_c1_d0
Vdiode IBIAS xb dc 0 ac 0
Idiode VSS xb dc 0 ac 0
Vservo d db dc 0 ac 0
Iservo VSS db dc 0 ac 0
.ends

Xtail ibias tout1 tout2 vcc 0 servo_mirror_lvn_w10_l05_f2_r60x60x4_id_d1_p42_s_o
Vcc vcc 0 dc {vdd}
Ibias vcc ibias dc 100u
Vtout1 tout1 0 dc 0.25 pwl(0 0.25 0.5n 0.25 0.52n 0.30 4.5n 0.30 4.52n 0.25)
Vtout2 tout2 0 dc 0.25 pwl(0 0.25 0.5n 0.25 0.52n 0.30 4.5n 0.30 4.52n 0.25)

Xloop libias ltout ltout lvcc 0 tail_servo_loop
Vloopcc lvcc 0 dc {vdd}
Iloop lvcc libias dc 100u
Vloopout ltout 0 dc 0.25

Xload lin lout vldo vldo mirror_hvp_w5_l2_f4_r1_id_d1_p2
Vldo vldo 0 dc 3.3
Iload lsink 0 dc 10u
Vlin lin lsink dc 0
Elout lbal 0 lin 0 1
Vlout lbal lout dc 0

.control
set wr_singlescale
set wr_vecnames

* TAIL OVER ITS VOLTAGES
* Each output is judged under one name, so the name is printed once for each. The operating
* points also go to a file, as the settled currents of the step below.
echo "* tail servo operating points" > mirror_levels.dat
foreach vtail 0.25 0.30 0.35 0.40
  alter vtout1 dc = $vtail
  alter vtout2 dc = $vtail
  op
  let tail_v = v(tout1)
  let tail_iout1_ma = -i(vtout1) * 1e3
  let tail_iout2_ma = -i(vtout2) * 1e3
  let tail_ibias_v = v(ibias)
  let tail_added_ma = (-i(vcc) - 100u) * 1e3
  print tail_v tail_iout1_ma tail_iout2_ma tail_ibias_v tail_added_ma
  let iout1 = -i(vtout1)
  let iout2 = -i(vtout2)
  print tail_v iout1 iout2 >> mirror_levels.dat
  let ratio_error_pct = 100 * (-i(vtout1) / (60 * 100u) - 1)
  print ratio_error_pct
  let ratio_error_pct = 100 * (-i(vtout2) / (60 * 100u) - 1)
  print ratio_error_pct
end
alter vtout1 dc = 0.25
alter vtout2 dc = 0.25

* TAIL STEP
* 50 mV up at 0.5 ns and back at 4.5 ns; the step's own 20 ps edge sets the time step's scale.
tran 2p 8.5n 0 2p
let vtail = v(tout1)
let iout1 = -i(vtout1)
let iout2 = -i(vtout2)
wrdata mirror_step.dat vtail iout1 iout2

* LOOP GAINS
* Middlebrook's double injection at each break of Xloop, voltage then current, outputs at 0.25 V.
alter v.xloop.vdiode acmag = 1
ac dec 40 100k 100g
let tv = -v(libias) / v(xloop.xb)
set voltage_run = $curplot
alter v.xloop.vdiode acmag = 0
alter i.xloop.idiode acmag = 1
ac dec 40 100k 100g
let ti = -i(v.xloop.vdiode) / (i(v.xloop.vdiode) + 1)
let diode = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
set diode_run = $curplot
alter i.xloop.idiode acmag = 0
alter v.xloop.vservo acmag = 1
ac dec 40 100k 100g
let tv = -v(xloop.d) / v(xloop.db)
set voltage_run = $curplot
alter v.xloop.vservo acmag = 0
alter i.xloop.iservo acmag = 1
ac dec 40 100k 100g
let ti = -i(v.xloop.vservo) / (i(v.xloop.vservo) + 1)
let servo = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let diode_re = real({$diode_run}.diode)
let diode_im = imag({$diode_run}.diode)
let servo_re = real(servo)
let servo_im = imag(servo)
wrdata mirror_loop.dat diode_re diode_im servo_re servo_im

* LDO LOAD
op
let ldo_iin_ua = i(vlin) * 1e6
let ldo_iout_ua = -i(vlout) * 1e6
let ldo_vsg_v = v(vldo) - v(lin)
print ldo_iin_ua ldo_iout_ua ldo_vsg_v
let ratio_error_pct = 100 * (-i(vlout) / i(vlin) - 1)
print ratio_error_pct
quit
.endc
.end
