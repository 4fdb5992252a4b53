eisfall-sense trim_carry: charge of the trim array into SUMP over the DRV rise at codes around its major carries
.include cells/clockgen.spice
.include cells/trim_array.spice
.include benches/clocks.spice
.param period=6.25u p1_end=3.05u p2_start=3.152u p2_end=6.146u edge=2n
.param trim=0 swap=0
.include benches/codes.spice
.options method=gear reltol=1e-4 nodedamping=1

* SUPPLY AND CLOCKS
* An ideal supply, so the macro's decap cell is left out. The trim and clock sources read it as vdd_source.
vsupply vdd_source 0 {vdd}
vfeed vdd_source vdd 0
vground vss 0 0
bp1 p1_source 0 v = v(vdd_source)*v(p1_unit)
bp2 p2_source 0 v = v(vdd_source)*v(p2_unit)
rp1 p1_source p1 100
rp2 p2_source p2 100
xclock p1 p2 p1i p1b p2i p2b drv drvb clk_cmp vdd vss clockgen

* ARRAY
xtrim sump sumn trim6 trim5 trim4 trim3 trim2 trim1 trim0 drv drvb vdd vss trim_array

* SUMMING NODE HOLD
* Measuring sources of the bench, not part of the macro, stand in for the amplifier and hold both summing
* nodes at VCM. The array's charge is the current of vsump, integrated on cq by the simulator itself: meas
* integ over the saved points read the charge at code 127 1.6 % low, about one LSB.
vsump sump 0 {0.35*vdd}
vsumn sumn 0 {0.35*vdd}
fq 0 sump_charge vsump 1
cq sump_charge 0 1p
.ic v(sump_charge)=0

.control
set num_threads=1
save sump_charge
foreach code 0 31 32 63 64 95 96 127
  alterparam trim=$code
  reset
  tran 100n 3.2u 0 1u

  * charge from the gap between the phases to 48 ns after P2 rises
  meas tran cq_start find v(sump_charge) at=3.1u
  meas tran cq_end find v(sump_charge) at=3.2u
  let delivered = 1p*(cq_end - cq_start)
  echo "charge_c$code = $&delivered"
end
.endc
.end
