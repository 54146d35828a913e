comparator noise and decisions

* supply, vcm and the output under test
vsupply supply 0 {vdd}
rsupply supply vdd 1
vcm cm 0 0.6
rcm cm inn 50 noisy=0
vin out_source cm dc 0 ac 1 pwl(0 0.5m 1.2u 0.5m 1.21u -0.5m 2.2u -0.5m 2.21u 0.5m 3.2u 0.5m 3.21u -0.5m 4.2u -0.5m 4.21u 0.2m 5.2u 0.2m 5.21u -0.2m 6.2u -0.2m 6.21u 0.2m 7.2u 0.2m 7.21u -0.2m)
rout out_source inp 1k noisy=0
cout inp 0 5p

* clock through the gating nor, 1 MHz, evaluating while the controller clock is low
vclock clock_source 0 dc 0 pulse({vdd} 0 500n 2n 2n 498n 1u)
rclock clock_source clock_in 100
xgate clock_in 0 0 0 vdd vdd clk sky130_fd_sc_hd__nor2_1

* swap from a kit buffer
vswap swap_source 0 pwl(0 0 2.2u 0 2.21u {vdd} 4.2u {vdd} 4.21u 0 6.2u 0 6.21u {vdd})
xswap_buffer swap_source 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2

vmeter vdd vdd_comparator 0
xdut vdd_comparator 0 inp inn swap clk q comparator
xq_buffer q 0 0 vdd vdd q_out sky130_fd_sc_hd__buf_2
cq q_out 0 5f

* .noise holds the first-stage nodes at their reset level, the bias at the start of evaluation,
* and reads the noise current into them. rhold is open for the transient.
vhold_plus hold_plus 0 0
vhold_minus hold_minus 0 0
rhold_plus hold_plus xdut.node_plus 1e15 noisy=0
rhold_minus hold_minus xdut.node_minus 1e15 noisy=0
hsense_plus sense_plus 0 vhold_plus 1
hsense_minus sense_minus 0 vhold_minus 1

.control
set num_threads=1
option sparse
let step = 0.1n
let expected = vector(8)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 0
let expected[3] = 1
let expected[4] = 1
let expected[5] = 0
let expected[6] = 0
let expected[7] = 1
let wrong_big = 0
let wrong_small = 0
let slowest = 0
let integration = 0
let k = 0

* decisions for +-0.5 mV and +-0.2 mV, swap low then high
tran $&step 8.6u
linearize v(q) v(vdd) v(xdut.latch_plus) v(xdut.latch_minus) v(xdut.node_plus) v(xdut.node_minus) vmeter#branch
let half = v(vdd)[0]/2
let apart = abs(v(xdut.latch_plus) - v(xdut.latch_minus)) gt half
let rising = (v(xdut.node_plus) + v(xdut.node_minus))/2 lt 0.45
while k < 8
  let at_start = floor((k + 0.5)*1u/step)
  let at_end = floor(((k + 1)*1u - 20n)/step)
  let at_hold = floor(((k + 1)*1u + 480n)/step)
  let window = apart[at_start, at_end]
  let waiting = 500n - step*mean(window)*length(window)
  if waiting > slowest
    let slowest = waiting
  end
  let window = rising[at_start, at_end]
  let integration = integration + step*mean(window)*length(window)/8
  let bad = ((v(q)[at_end] gt half) ne expected[k]) + ((v(q)[at_hold] gt half) ne expected[k])
  if k < 4
    let wrong_big = wrong_big + bad
  else
    let wrong_small = wrong_small + bad
  end
  let k = k + 1
end
let decisions_ok = wrong_big eq 0
let decisions_small_ok = wrong_small eq 0
let decide_ns = slowest*1e9
let integrate_ns = integration*1e9
let idd_ua = mean(vmeter#branch)*1e6
let band = 1/(2*integration)
set band = "$&band"
echo "decisions_ok = $&decisions_ok"
echo "decisions_small_ok = $&decisions_small_ok"
echo "decide_ns = $&decide_ns"
echo "integrate_ns = $&integrate_ns"
echo "idd_ua = $&idd_ua"

* input noise from 10 kHz, below which the swapped searches cancel it, to 1/(2T), T being the mean
* time the first-stage nodes take to reach 0.45 V in the transient above
alter rhold_plus 1m
alter rhold_minus 1m
noise v(sense_plus, sense_minus) vin dec 50 10k 200meg
setplot previous
let band = $band
let count = length(frequency)
let width = frequency[1, count - 1] - frequency[0, count - 2]
let density = (inoise_spectrum[1, count - 1]^2 + inoise_spectrum[0, count - 2]^2)/2
let inside = frequency[1, count - 1] le band
let noise_uv_est = 1e6*sqrt(mean(density*width*inside)*(count - 1))

echo "noise_uv_est = $&noise_uv_est"
.endc
.end
