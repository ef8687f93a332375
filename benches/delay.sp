delay line trim sweep, codes 15 to 0
.include ../circuits/delay_line.sp

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* wlen driver, one pulse a code in a single run; 1.6 ns high so the slowest code at ss, 1.08 V fires
* while WLEN is high, and 1.2 ns low for the reset and the change of code
vwlen wlen_in 0 pulse(0 {vdd} 0.2n 50p 50p 1.55n 2.8n)
XMNW1 wlen_b wlen_in 0 0 sg13_lv_nmos w=1u l=0.13u $ bench driver
XMPW1 wlen_b wlen_in vdd vdd sg13_lv_pmos w=2u l=0.13u $ bench driver
XMNW2 wlen wlen_b 0 0 sg13_lv_nmos w=2u l=0.13u $ bench driver, like the control block output
XMPW2 wlen wlen_b vdd vdd sg13_lv_pmos w=4u l=0.13u $ bench driver, like the control block output

* access and precharge enable from the same pulse, so the node is restored and SAE reset once WLEN falls
XMNA1 act_b wlen_in 0 0 sg13_lv_nmos w=0.5u l=0.13u $ bench driver
XMPA1 act_b wlen_in vdd vdd sg13_lv_pmos w=1u l=0.13u $ bench driver
XMNA2 act act_b 0 0 sg13_lv_nmos w=0.5u l=0.13u $ bench driver, like the access register
XMPA2 act act_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ bench driver, like the access register
XMNP1 pre_b wlen_in 0 0 sg13_lv_nmos w=0.5u l=0.13u $ bench driver
XMPP1 pre_b wlen_in vdd vdd sg13_lv_pmos w=1u l=0.13u $ bench driver
XMNP2 pre_n pre_b 0 0 sg13_lv_nmos w=1.5u l=0.13u $ bench driver, like the control block output
XMPP2 pre_n pre_b vdd vdd sg13_lv_pmos w=3u l=0.13u $ bench driver, like the control block output

* trim drivers, the code stepping down from 15 to 0 after the first pulse; the driver input of bit k
* rises half way through the low phase before code 15 - 2^k and toggles every 2^k pulses
vtrim0 trim0_b 0 pulse(0 {vdd} 5.20n 50p 50p 2.75n 5.6n)
vtrim1 trim1_b 0 pulse(0 {vdd} 8.00n 50p 50p 5.55n 11.2n)
vtrim2 trim2_b 0 pulse(0 {vdd} 13.60n 50p 50p 11.15n 22.4n)
vtrim3 trim3_b 0 pulse(0 {vdd} 24.80n 50p 50p 22.35n 44.8n)
XMNT0 trim0 trim0_b 0 0 sg13_lv_nmos w=0.3u l=0.13u $ bench driver
XMPT0 trim0 trim0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ bench driver
XMNT1 trim1 trim1_b 0 0 sg13_lv_nmos w=0.3u l=0.13u $ bench driver
XMPT1 trim1 trim1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ bench driver
XMNT2 trim2 trim2_b 0 0 sg13_lv_nmos w=0.3u l=0.13u $ bench driver
XMPT2 trim2 trim2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ bench driver
XMNT3 trim3 trim3_b 0 0 sg13_lv_nmos w=0.3u l=0.13u $ bench driver
XMPT3 trim3 trim3_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ bench driver

* read enable from the control block
vread read_b 0 0
XMNR read read_b 0 0 sg13_lv_nmos w=1u l=0.13u $ bench driver, like the control block output
XMPR read read_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ bench driver, like the control block output

xdut wlen act pre_n read trim0 trim1 trim2 trim3 done sae rsel_en vdd 0 delay_line

* sense enable load, the gates of eight slices and their wire
.subckt slice_sae SAE VDD VSS
XMtail VSS SAE VSS VSS sg13_lv_nmos w=1u l=0.13u $ the slice's tail
XMrst1 VDD SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u $ the slice's latch and drain resets
XMrst2 VDD SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XMrst3 VDD SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XMrst4 VDD SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u
.ends slice_sae
xsae0 sae vdd 0 slice_sae
xsae1 sae vdd 0 slice_sae
xsae2 sae vdd 0 slice_sae
xsae3 sae vdd 0 slice_sae
xsae4 sae vdd 0 slice_sae
xsae5 sae vdd 0 slice_sae
xsae6 sae vdd 0 slice_sae
xsae7 sae vdd 0 slice_sae
XCsae sae 0 cparasitic c=7.7f

* control block inputs on the isolation enable and DONE
XMNE0 0 rsel_en 0 0 sg13_lv_nmos w=1u l=0.13u $ column 0 mux gate
XMPE0 vdd rsel_en vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ column 0 mux gate
XMNE1 0 rsel_en 0 0 sg13_lv_nmos w=1u l=0.13u $ column 1 mux gate
XMPE1 vdd rsel_en vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ column 1 mux gate
XMND done_b done 0 0 sg13_lv_nmos w=1u l=0.13u $ the control block's end-of-cycle gate
XMPD done_b done vdd vdd sg13_lv_pmos w=2u l=0.13u $ the control block's end-of-cycle gate

.control
set num_threads=1
save wlen sae rsel_en done vdd
tran 2p 48.2n 0 10p
let half = 0.5*v(vdd)[0]
let delay = vector(16)
let reset = vector(16)
let pulse = 2
let code = 15
while code >= 0
  * pulse 1 settles the line, pulse 2 runs at code 15 and pulse 17 at code 0
  let rise_delay = -1
  let fall_delay = -1
  meas tran rise_delay trig v(wlen) val=$&half rise=$&pulse targ v(sae) val=$&half rise=$&pulse
  meas tran fall_delay trig v(wlen) val=$&half fall=$&pulse targ v(sae) val=$&half fall=$&pulse
  let delay[code] = rise_delay
  let reset[code] = fall_delay
  let delay_ps = 1e12*rise_delay
  let reset_ps = 1e12*fall_delay
  echo "code $&code delay $&delay_ps ps reset $&reset_ps ps"
  let code = code - 1
  let pulse = pulse + 1
end

* straight-line fit of delay against 1/units
let units = 22 - vector(16)
let x = 1/units
let xm = mean(x)
let dm = mean(delay)
let slope = mean((x - xm)*(delay - dm))/mean((x - xm)*(x - xm))
let fixed = dm - slope*xm

let step = 100*(delay[1,15] - delay[0,14])/delay[0,14]
let range_ratio = delay[15]/delay[0]
let max_step_pct = vecmax(step)
let min_step_pct = vecmin(step)
let fixed_ps = 1e12*fixed
let reset_ps = 1e12*vecmax(reset)
echo "range_ratio = $&range_ratio"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "fixed_ps = $&fixed_ps"
echo "reset_ps = $&reset_ps"
.endc
.end
