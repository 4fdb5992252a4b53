eisfall-sense trim: the controller's two searches at 0 G with an imbalanced sensor, offsets before and after
.include benches/sensor.spice
.include cells/ota_core.spice
.include cells/sense_top.spice
.include benches/harness.spice
.include benches/clocks.spice
.include benches/start.spice
.param accel=0 imbalance=100f
.include benches/gain_code.spice
.options method=gear reltol=1e-4 nodedamping=1

* SENSOR WITH NOISE
* The circuit's own noise enters in series with the SP stator, on the bench side of the pin. The trim command
* replaces the source below with a PWL under the sample's seed: a fresh level in every non-overlap gap of the
* decision cycles (1 to 7 and 9 to 15), zero elsewhere, so each decision sees the difference of two draws and
* the offsets are read without noise.
xsensor rdrv sp_sensor sn vss sensor accel={accel} imbalance={imbalance}
vnoise sp_sensor sp dc 0
xdut vdd vss ibias p1 p2 rdrv sp sn outp outn cmp swap
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 gain4 gain3 gain2 gain1 gain0 sense_top
ccmp_load cmp 0 20f

* CONTROLLER
* The controller steps on P1's falling edge. rst_n starts high and pulses low, since the co-simulation sees
* no falling edge on an input that is low from the start; start is high across the edge of cycle 1.
* The bridges' two thresholds are equal, so a slow edge never passes through an unknown state.
vrst rst_source 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 2u 0 2.002u {vdd})
vstart start_source 0 pwl(0 0 {period+1u} 0 {period+1.002u} {vdd} {period+5u} {vdd} {period+5.002u} 0)
aclock_in [p1 rst_source start_source cmp] [p1_digital rst_digital start_digital cmp_digital] to_digital
aclock_invert p1_digital clk_digital inverter
acontroller [clk_digital rst_digital start_digital cmp_digital]
+ [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d swap_d done_d] controller
aout [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d swap_d done_d]
+ [trim6_source trim5_source trim4_source trim3_source trim2_source trim1_source trim0_source swap_source done] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model inverter d_inverter
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_ctrl.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
rtrim6 trim6_source trim6 1k
rtrim5 trim5_source trim5 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
rswap swap_source swap 1k

.control
set num_threads=1
save outp outn vdd trim6 trim5 trim4 trim3 trim2 trim1 trim0 swap done gain_code mim_ratio
tran 50n 112.5u
let vdiff = v(outp) - v(outn)
let code = (64*v(trim6) + 32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/mean(v(vdd))

* per-cycle outputs at the end of P2, and the codes that the controller holds
let cycle = 0
while cycle < 18
  let at = cycle*6.25u + 6.136u
  meas tran vout find vdiff at=$&at
  meas tran code_now find code at=$&at
  meas tran swap_now find v(swap) at=$&at
  echo "vout_c$&cycle = $&vout"
  echo "code_c$&cycle = $&code_now"
  echo "swap_c$&cycle = $&swap_now"
  let cycle = cycle + 1
end
meas tran done_at when v(done)=0.5 rise=1
echo "done_at = $&done_at"
meas tran corner_code find v(gain_code) at=0
meas tran corner_mim find v(mim_ratio) at=0
.endc
.end
