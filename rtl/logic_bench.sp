* gruref logic bench: trim register in Icarus around the Verilog-A model of the reference

* host and trim register in Icarus, compiled into the folder that ngspice runs in
ahost [vdd_on vdd_good trim_clk_d trim_data_d trim_load_d reset_n_d]
+ [power_d reset_n_h clk_h data_h load_h range_h
+  reg050_6 reg050_5 reg050_4 reg050_3 reg050_2 reg050_1 reg050_0
+  reg080_6 reg080_5 reg080_4 reg080_3 reg080_2 reg080_1 reg080_0
+  exp050_6 exp050_5 exp050_4 exp050_3 exp050_2 exp050_1 exp050_0
+  exp080_6 exp080_5 exp080_4 exp080_3 exp080_2 exp080_1 exp080_0
+  check_d done_d pd_d down_d] host
.model host d_cosim simulation="ivlng" sim_args=["tb_trim_host.vvp"]

* supply with a 10 us ramp, switched by the host
apower [power_d] [power] supply_ramp
.model supply_ramp dac_bridge out_low=0 out_high=1 t_rise=10u t_fall=10u
bvdd vdd 0 v=1.2*v(power)
aon [vdd] [vdd_on] register_supply
.model register_supply adc_bridge in_low=0.6 in_high=0.6
avalid [vdd] [vdd_good] supply_valid
.model supply_valid adc_bridge in_low=1.14 in_high=1.14

* host pins with 5 ns edges
apins [reset_n_h clk_h data_h load_h range_h pd_d] [reset_n trim_clk trim_data trim_load range pd] host_pin
.model host_pin dac_bridge out_low=0 out_high=1.2 t_rise=5n t_fall=5n
ainputs [reset_n trim_clk trim_data trim_load] [reset_n_d trim_clk_d trim_data_d trim_load_d] register_input
.model register_input adc_bridge in_low=0.6 in_high=0.6

* register outputs between VSS and VDD, an unknown bit at mid-supply
acodes [reg050_6 reg050_5 reg050_4 reg050_3 reg050_2 reg050_1 reg050_0 reg080_6 reg080_5 reg080_4 reg080_3 reg080_2 reg080_1 reg080_0]
+ [q050_6 q050_5 q050_4 q050_3 q050_2 q050_1 q050_0 q080_6 q080_5 q080_4 q080_3 q080_2 q080_1 q080_0] register_output
.model register_output dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
bc050_6 code050_6 0 v=v(vdd)*v(q050_6)
bc050_5 code050_5 0 v=v(vdd)*v(q050_5)
bc050_4 code050_4 0 v=v(vdd)*v(q050_4)
bc050_3 code050_3 0 v=v(vdd)*v(q050_3)
bc050_2 code050_2 0 v=v(vdd)*v(q050_2)
bc050_1 code050_1 0 v=v(vdd)*v(q050_1)
bc050_0 code050_0 0 v=v(vdd)*v(q050_0)
bc080_6 code080_6 0 v=v(vdd)*v(q080_6)
bc080_5 code080_5 0 v=v(vdd)*v(q080_5)
bc080_4 code080_4 0 v=v(vdd)*v(q080_4)
bc080_3 code080_3 0 v=v(vdd)*v(q080_3)
bc080_2 code080_2 0 v=v(vdd)*v(q080_2)
bc080_1 code080_1 0 v=v(vdd)*v(q080_1)
bc080_0 code080_0 0 v=v(vdd)*v(q080_0)

* the codes that the host sent, and its check strobe
ahost_out [exp050_6 exp050_5 exp050_4 exp050_3 exp050_2 exp050_1 exp050_0 exp080_6 exp080_5 exp080_4 exp080_3 exp080_2 exp080_1 exp080_0 check_d done_d]
+ [e050_6 e050_5 e050_4 e050_3 e050_2 e050_1 e050_0 e080_6 e080_5 e080_4 e080_3 e080_2 e080_1 e080_0 check done] host_view
adown [down_d] [down] host_view
.model host_view dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* the reference and its load
nref vdd 0 range vref code050_6 code050_5 code050_4 code050_3 code050_2 code050_1 code050_0
+ code080_6 code080_5 code080_4 code080_3 code080_2 code080_1 code080_0 pd gm
.model gm gruref_model
cload vref 0 5p

.control
* the compiled model comes from the command line: ngspice -D osdi_file=PATH
pre_osdi $osdi_file
set num_threads=1
save vdd vref range pd down check done code050_6 code050_5 code050_4 code050_3 code050_2 code050_1 code050_0
+ code080_6 code080_5 code080_4 code080_3 code080_2 code080_1 code080_0
+ e050_6 e050_5 e050_4 e050_3 e050_2 e050_1 e050_0 e080_6 e080_5 e080_4 e080_3 e080_2 e080_1 e080_0
* After a rejected step ngspice goes back in time and Icarus cannot, so the
* shim may print 'time reversal' and take an input a few ns late. Every
* check comes 50 us after the last change, so this does not reach them.
tran 10n 1.4m

* Each check compares the register's outputs with the code that the host
* sent, and VREF with that code. The first middle-code value in each range
* must lie within 1 % of 0.50 V or 0.80 V and is the base of the other codes'
* ratios. A closed trim switch adds up to 0.04 units (213 ohm) that the
* ideal ratio leaves out, so the 0.1 % tolerance is widened by 0.04 units for
* each switch closed at this code, less the middle code's six scaled by the ratio.
let failures = 0
let checks = 17
let vmid050 = 0
let vmid080 = 0
let k = 1
while k le checks
  let tk = -1
  meas tran tk when v(check)=0.5 rise=$&k
  if tk lt 0
    echo "FAIL check $&k: no strobe from the host"
    let failures = failures + 1
    break
  end
  meas tran supply find v(vdd) at=$&tk
  meas tran selected find v(range) at=$&tk
  meas tran vk find v(vref) at=$&tk
  let high = selected gt 0.6

  * register outputs against the host's code, bit by bit
  let w050 = 0
  let w080 = 0
  let ones050 = 0
  let ones080 = 0
  let weight = 0.125
  let wrong = 0
  let unknown = 0
  foreach bit 0 1 2 3 4 5 6
    meas tran e050 find v(e050_$bit) at=$&tk
    meas tran e080 find v(e080_$bit) at=$&tk
    meas tran q050 find v(code050_$bit) at=$&tk
    meas tran q080 find v(code080_$bit) at=$&tk
    let q050 = q050 / supply
    let q080 = q080 / supply
    let unknown = unknown + (q050 gt 0.1 and q050 lt 0.9) + (q080 gt 0.1 and q080 lt 0.9)
    let wrong = wrong + ((q050 gt 0.5) ne (e050 gt 0.5)) + ((q080 gt 0.5) ne (e080 gt 0.5))
    let w050 = w050 + weight * (e050 gt 0.5)
    let w080 = w080 + weight * (e080 gt 0.5)
    let ones050 = ones050 + (e050 gt 0.5)
    let ones080 = ones080 + (e080 gt 0.5)
    let weight = 2 * weight
  end
  let code050 = 8 * w050
  let code080 = 8 * w080
  if unknown gt 0
    echo "FAIL check $&k: $&unknown code outputs neither high nor low"
    let failures = failures + 1
  end
  if wrong gt 0
    echo "FAIL check $&k: $&wrong code outputs differ from the host's codes $&code050 and $&code080"
    let failures = failures + 1
  end

  * VREF in power-down, with the codes kept
  meas tran expected_down find v(down) at=$&tk
  if expected_down gt 0.5
    if vk gt 0.01
      echo "FAIL check $&k: VREF $&vk in power-down"
      let failures = failures + 1
    else
      echo "ok check $&k: VREF $&vk in power-down"
    end
    let k = k + 1
    continue
  end

  * VREF in the selected range
  let units = high * 96 + (1 - high) * 60
  let w = high * w080 + (1 - high) * w050
  let closed = 7 - (high * ones080 + (1 - high) * ones050)
  let nominal = high * 0.8 + (1 - high) * 0.5
  let ratio = (units - 8 + w) / units
  if w eq 8
    if abs(vk / nominal - 1) gt 0.01
      echo "FAIL check $&k: VREF $&vk at the middle code, nominal $&nominal"
      let failures = failures + 1
    end
    if high and vmid080 eq 0
      let vmid080 = vk
    end
    if not high and vmid050 eq 0
      let vmid050 = vk
    end
  end
  let vmid = high * vmid080 + (1 - high) * vmid050
  let tolerance = 0.001 * ratio + 0.04 * abs(closed - 6 * ratio) / units
  if vmid eq 0
    echo "FAIL check $&k: no middle-code VREF in this range before code $&code050 / $&code080"
    let failures = failures + 1
  else
    let error = vk / vmid - ratio
    if abs(error) gt tolerance
      echo "FAIL check $&k: range $&high codes $&code080 / $&code050 VREF $&vk, ratio error $&error against $&tolerance"
      let failures = failures + 1
    else
      echo "ok check $&k: range $&high codes $&code080 / $&code050 VREF $&vk, ratio error $&error against $&tolerance"
    end
  end
  let k = k + 1
end

* exactly as many strobes as checks, and the host's sequence finished
let last = -1
meas tran last when v(check)=0.5 rise=last
if last gt tk
  echo "FAIL the host sent more strobes than the $&checks checks"
  let failures = failures + 1
end
let finished = -1
meas tran finished when v(done)=0.5 rise=1
if finished lt 0
  echo "FAIL the host did not finish its sequence"
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
