trim_dac code sweep

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmeter vdd vdd_dac 0
vref ref 0 0.6
iref vdd ref_gate 10u

* stand-in for the mirror's 10 uA sink, a wide-swing cascode that holds its current down to 0.15 V
icascode vdd cascode_gate 1u
xcascode_bias cascode_gate cascode_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_cascode ref_gate cascode_gate ref_mid 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xref_bottom ref_mid ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xout_cascode ibias cascode_gate out_mid 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xout_bottom out_mid ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* code bits, set from vcode, through kit buffers
vcode code 0 0
bbit0 in0 0 v={vdd}*(floor(v(code)/1) - 2*floor(v(code)/2))
bbit1 in1 0 v={vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
bbit2 in2 0 v={vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
bbit3 in3 0 v={vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
bbit4 in4 0 v={vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
bbit5 in5 0 v={vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
bbit6 in6 0 v={vdd}*(floor(v(code)/64) - 2*floor(v(code)/128))
rbit0 in0 drive0 100
rbit1 in1 drive1 100
rbit2 in2 drive2 100
rbit3 in3 drive3 100
rbit4 in4 drive4 100
rbit5 in5 drive5 100
rbit6 in6 drive6 100
xbuffer0 drive0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer1 drive1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer2 drive2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer3 drive3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuffer4 drive4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuffer5 drive5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuffer6 drive6 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_2

* sum into the tia's virtual ground, dump into its 0.6 V source
vsense sum sum_load 0
rsum sum_load ref 1k
rdump dump ref 50

xdut vdd_dac 0 ibias sum dump trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_dac

.control
set num_threads=1
let current = vector(128)
let idd_ua = 0
let ibias_v = 0
let code = 0

* one operating point a code: a dc sweep extrapolates across the bit flips and fails to
* converge at the ss corners
while code < 128
  alter vcode dc = code
  op
  set run = $curplot
  setplot const
  let current[code] = {$run}.vsense#branch
  if code eq 0
    let idd_ua = {$run}.vmeter#branch*1e6
    let ibias_v = {$run}.v(ibias)
  end
  destroy $run
  let code = code + 1
end

* steps against the mean step
let steps = current[1,127] - current[0,126]
let lsb = (current[127] - current[0])/127
let dnl = abs(steps - lsb)/lsb
let ideal = current[0] + lsb*vector(128)
let inl = abs(current - ideal)/lsb
let dnl_lsb = vecmax(dnl)
let inl_lsb = vecmax(inl)
let lsb_na = lsb*1e9
let monotonic = vecmin(steps) gt 0
let zero_lsb = current[64]/lsb
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "lsb_na = $&lsb_na"
echo "monotonic = $&monotonic"
echo "zero_lsb = $&zero_lsb"
echo "idd_ua = $&idd_ua"
echo "ibias_v = $&ibias_v"
.endc
.end
