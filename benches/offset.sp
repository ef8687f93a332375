column slice sense amplifier offset, bisection on the bitline differential, isolation 43 ps before SAE as the cp bench measures at tt
.include ../circuits/column_slice.sp

.subckt bench_driver in out vdd vss
XMp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
XMn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends

.subckt nor_input a vdd vss
XMpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpb y vss mid vdd sg13_lv_pmos w=1u l=0.13u
XMna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMnb y vss vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* supplies
vvdd vdd 0 {vdd}
vvddm vddm 0 {vdd}

* controls, 50 ps edges through transistor drivers
vpre_n pre_n_in 0 pwl(0 0 0.5n 0 0.55n {vdd})
vrsel0_n rsel0_n_in 0 pwl(0 0 1.757n 0 1.807n {vdd})
vsae sae_in 0 pwl(0 0 1.8n 0 1.85n {vdd})
xdrv_pre_n pre_n_in pre_n vdd 0 bench_driver
xdrv_rsel0_n rsel0_n_in rsel0_n vdd 0 bench_driver
xdrv_rsel1_n vdd rsel1_n vdd 0 bench_driver
xdrv_restore_n vdd restore_n vdd 0 bench_driver
xdrv_wsel0 0 wsel0 vdd 0 bench_driver
xdrv_wsel1 0 wsel1 vdd 0 bench_driver
xdrv_wdata 0 wdata vdd 0 bench_driver
xdrv_wdata_n vdd wdata_n vdd 0 bench_driver
xdrv_wen 0 wen vdd 0 bench_driver
xdrv_sae sae_in sae vdd 0 bench_driver

* bitline loads, array drains and wire
XCbl0 bl0 0 cparasitic c=25f
XCblb0 blb0 0 cparasitic c=25f
XCbl1 bl1 0 cparasitic c=25f
XCblb1 blb1 0 cparasitic c=25f

* read-like differential: after precharge the lower side is pulled down by the
* searched differential through about 2.2 kOhm, settled well before SAE
vdiff diff 0 dc 0
vdevelop develop 0 pwl(0 0 0.6n 0 0.7n 1)
bsrc_bl src_bl 0 v = v(vddm) - v(develop)*max(0, -v(diff))
bsrc_blb src_blb 0 v = v(vddm) - v(develop)*max(0, v(diff))
XRsrc_bl src_bl bl0 0 rppd w=0.5u l=4u
XRsrc_blb src_blb blb0 0 rppd w=0.5u l=4u

xdut bl0 blb0 bl1 blb1 pre_n restore_n rsel0_n rsel1_n wsel0 wsel1 wdata wdata_n wen sae out out_n vdd vddm 0 column_slice

* next stage, one NOR input and 10 fF of wire each
xload_out out vdd 0 nor_input
xload_out_n out_n vdd 0 nor_input
XCwire_out out 0 cparasitic c=10f
XCwire_out_n out_n 0 cparasitic c=10f

.control
* the search state lives in the const plot, because a transient makes its own
* plot and hides vectors made before it; mismatch is kept since only alter is used
save out out_n vdd
let lo = -0.064
let hi = 0.064
let decision_lo = 0
let k = 0
repeat 11
  setplot const
  if k = 0
    let d = lo
  else
    if k = 1
      let d = hi
    else
      let d = (lo + hi)/2
    end
  end
  alter vdiff dc = $&d
  tran 2p 2.8n 0 10p
  let last = length(out) - 1
  let half = vdd[0]/2
  let dec = (out[last] gt half) - (out_n[last] gt half)
  set result = "$&dec"
  setplot const
  destroy all
  let dec = $result
  echo "offset step $&d $&dec"
  if k = 0
    let decision_lo = dec
  end
  if k > 1
    if dec = decision_lo
      let lo = d
    else
      let hi = d
    end
  end
  let k = k + 1
end
.endc
.end
