duffel-attenuator comparator offset by a slow input ramp

xcmp vdd 0 inp vcm swap clk q comparator
xdec q 0 0 vdd vdd dec sky130_fd_sc_hd__buf_2
cdec dec 0 5f

* supply and the 0.6 V rail
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail rail 0 0.6
rvcm rail vcm 50

* out of the tia, 0.6 V from -16 mV to +16 mV over 128 decisions, 0.25 mV a decision
vramp ramp 0 pwl(0 0.584 2u 0.584 130u 0.616)
rout ramp inp 100
cout inp 0 5p

* comparator clock through the gating nor, high in the low half of a 1 MHz clk
vclock clock_drive 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclock clock_drive clock 100
xgate clock 0 0 0 vdd vdd clk sky130_fd_sc_hd__nor2_1

* swap low, from a kit buffer
vswap swap_drive 0 0
xswap swap_drive 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 5n 131u

* dec read at the end of each decision, the first high one sets the offset
* q glitches through the threshold during a decision, so a crossing does not serve
let decision = 0
let first = -1
while decision lt 128
  let at = 2.95u + decision * 1u
  meas tran level find v(dec) at=$&at
  if first lt 0
    if level gt 0.9
      let first = decision
    end
  end
  let decision = decision + 1
end
if first ge 0
  let input = -16m + 32m * (0.5 + first) / 128
  let offset = -1000 * input
  echo "cmp_offset_mv = $&offset"
end
.endc

.end
