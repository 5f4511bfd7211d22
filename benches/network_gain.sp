gain_network testbench: 32 codes at 1 kHz into ideal virtual grounds

.param code=16

* supply and common mode
Vdd vdd 0 {vdd}
Vcm vcm 0 0.40

* differential input, 1 kHz
Vinp vinp 0 dc 0.40 ac 0.5 0
Vinn vinn 0 dc 0.40 ac 0.5 180

* ideal virtual grounds at XP and XN
Vxp xp vcm 0
Vxn xn vcm 0

* one-hot code
Esel0 sel0 0 vdd 0 {code==0}
Esel1 sel1 0 vdd 0 {code==1}
Esel2 sel2 0 vdd 0 {code==2}
Esel3 sel3 0 vdd 0 {code==3}
Esel4 sel4 0 vdd 0 {code==4}
Esel5 sel5 0 vdd 0 {code==5}
Esel6 sel6 0 vdd 0 {code==6}
Esel7 sel7 0 vdd 0 {code==7}
Esel8 sel8 0 vdd 0 {code==8}
Esel9 sel9 0 vdd 0 {code==9}
Esel10 sel10 0 vdd 0 {code==10}
Esel11 sel11 0 vdd 0 {code==11}
Esel12 sel12 0 vdd 0 {code==12}
Esel13 sel13 0 vdd 0 {code==13}
Esel14 sel14 0 vdd 0 {code==14}
Esel15 sel15 0 vdd 0 {code==15}
Esel16 sel16 0 vdd 0 {code==16}
Esel17 sel17 0 vdd 0 {code==17}
Esel18 sel18 0 vdd 0 {code==18}
Esel19 sel19 0 vdd 0 {code==19}
Esel20 sel20 0 vdd 0 {code==20}
Esel21 sel21 0 vdd 0 {code==21}
Esel22 sel22 0 vdd 0 {code==22}
Esel23 sel23 0 vdd 0 {code==23}
Esel24 sel24 0 vdd 0 {code==24}
Esel25 sel25 0 vdd 0 {code==25}
Esel26 sel26 0 vdd 0 {code==26}
Esel27 sel27 0 vdd 0 {code==27}
Esel28 sel28 0 vdd 0 {code==28}
Esel29 sel29 0 vdd 0 {code==29}
Esel30 sel30 0 vdd 0 {code==30}
Esel31 sel31 0 vdd 0 {code==31}

Xdut vinp vinn sump sumn xp xn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ vdd 0 gain_network

.control
set num_threads=1
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 1 1k 1k
  let out = i(vxp) - i(vxn)
  let mag = db(out)
  let phase = 180 / pi * ph(out)
  echo "mag_db_$&k = $&mag"
  echo "phase_deg_$&k = $&phase"
  destroy all
  let k = k + 1
end
.endc

.end
