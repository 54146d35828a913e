Design review
=============

The architecture was reviewed before design work by readers who had no part in it, working concrete cases through it. A second reading of the plan added the cases R1 to R4, a review of the first whole circuit in simulation added R5 to R9, a review of the landed circuit, with its steps taken beyond those of the cal deck, added R10 to R16, and a review of commit 4b8da2f, with short runs outside the project, added R17 to R25. R18 and R21 to R25 are open: they are recorded here with their failing cases, and no fix or bench for them is in the design yet. Each row gives the failing case, its severity, the fix taken into the design, and the bench that covers it. The column *Status* says whether that bench has been run on the current design. The figures are in the README's table of results, which names its runs. "run" means the bench has been run at tt at least. 

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - serious
     - Break-before-make multiplexers leave n0 without a path on a 0 to 32 step. The 100 uA sink pulls n0 down, the mirror leaves saturation and out dips toward 0.6 V for up to half a cycle.
     - The controller changes a network in six stages, the new entry from n0 made before the old one breaks (R11). Between codes 0 and 32 the network changes on one edge, and the skewed drivers of a6_0, t0 and t6 make in about 15 to 25 ns and break in about 80 ns, so the old and the new path overlap.
     - cal: t_settle_us, glitch_mv; click; logic: the new entry made before the old one breaks
     - run
   * - DR2
     - serious
     - User mute that moved only the steer kept the code's network. Muted at code 0 the output sits at about 4.5 Vos, so 0.45 mV of op-amp offset already misses the 2 mV row.
     - In run, mute drives the mute network (the code-127 network) and the steer. Since R11 the controller steps to the mute network first and steers after, and unmute steers first.
     - cal: offset_after_mv in user mute entered from code 0
     - run
   * - DR3
     - serious
     - The dump current changes with the code, so any resistance in the dump path moves dump against a separate vcm. 50 Ohm gave -0.44 dB at code 63.
     - The TIA's non-inverting input is a Kelvin sense of the dump rail at the ladder. vcm serves only the comparator. Both come from one 0.6 V source through 50 Ohm each.
     - sweep: err_0_63_db, err_0_127_db, with 50 Ohm in the dump path
     - run
   * - DR4
     - serious
     - A code registered on the rising edge, then a multiplexer change within a clock phase, gave a 0 to 32 step of 1.3 to 1.8 us.
     - The code is registered on the falling edge and the drivers switch in nanoseconds.
     - cal: t_settle_us from the code's change just after a rising edge
     - run
   * - DR5
     - serious
     - A plain pfet_01v8 input pair has no room for its tail at 0.6 V and 1.62 V. An NMOS pair has none either.
     - pfet_01v8_lvt input pairs in the op-amp and the comparator.
     - loop, psrr and cal at ss_cold
     - run
   * - DR6
     - serious
     - An en drop shorter than a cycle was missed and the search went on without bias. With en high through the supply ramp no reset was asserted.
     - en low clears every controller register at once and its rise is released through two flops. en rises only after the supply.
     - logic: en dropped after every edge of the sequence and in run, for a whole cycle and as a sub-cycle pulse, and with the clock stopped; the reset test; cal (supply ramp with en low)
     - run
   * - DR7
     - serious
     - The ladder's drop is largest at ss, 85 C and 1.62 V, where n0 fell below the mirror's compliance.
     - The corner ss_hot. The unit is sized there for n0 of about 0.4 V.
     - every row at ss_hot
     - run
   * - DR8
     - minor
     - The rounded mean of two truncating searches leaves up to one LSB, 1.17 mV at ss_hot. With noise the residual reached 2.1 to 2.3 mV.
     - A full LSB is budgeted and the comparator noise is held to 0.15 mV rms.
     - cal: offset_after_mv over mismatch; cmp: noise_uv_est
     - run
   * - DR9
     - minor
     - The trim current is fixed while Rf moves with its corner, so the range is about 56 mV at res low.
     - The range is stated per corner and covers at most 25 mV of offset before calibration.
     - cal: offset_before_mv and trim_code at every corner
     - run
   * - DR10
     - minor
     - The sizing rule bounded rho only, but a_k terminates the cell before it. a7 1.2% low gave 0.066 dB at codes 96 to 127.
     - Each cell's input resistance is held within 0.1% of R as well as its rho.
     - sweep: err_0_63_db and err_0_127_db at tt; cells: each cell's rho alone against its ideal value, the project's row cell_rho, at every corner
     - run
   * - DR11
     - minor
     - The CPU budget left out planted faults, which rerun their row at every corner.
     - The circuit faults aim at err_0_63 and cell_rho, rows without samples, and the logic fault at the logic testbench, which runs once. In run S (the README, commit 6076fab) the whole of CI took 1721 s wall and 192 CPU-minutes on 8 cores, with two other simulations beside it for its first 18 minutes, and the nominal sweep's codes 192 to 255 added about 1.7 CPU-minutes at the four corners. In run R (commit e5a2962), alone on the machine, it took 1215 s wall and 140 CPU-minutes; run Q (commit dccbcf7), with other runs beside it on the machine, 1458 s and 164 CPU-minutes, the faults of the whole circuit 109 s; run P (commit b688b12) took 1858 s and 217 CPU-minutes, and the CI run on e6c4acb 252 CPU-minutes. Since then the sweep drives the analog path at its gate lines and searches the trim inside its own transient instead of by eight operating points of about 1000 iterations each, a cal sample stops at 29 us, CI's click takes six steps and stops once the recal's window is read. The whole-circuit transients are still costly, most of all in the calibration's comparison cycles: in run R a nominal cal run of 66.6 us took 206 to 216 s of wall time under CI's load, a mismatch sample of 29 us 136 to 185 s (43 minutes for the sixteen), a click run 250 to 284 s and a recal run 246 to 284 s, so the CPU time is still over what a 2-core machine finishes in 90 minutes (doc/failures.md, the attempts to cut it).
     - the wall and processor time that CI prints
     - run, wall time within the 30 minutes, CPU time over budget
   * - DR12
     - serious
     - Units of different widths in a binned model drift apart from corner to corner by up to 3%, which moved the error at code 127 by 0.46 dB.
     - One unit device (w 3, l 0.5 since R11, w 6, l 1 before) for every element of every cell. Ratios come from series and parallel counts only.
     - sweep: err_0_63_db at every corner
     - run
   * - DR13
     - minor
     - The trim's direction was unstated. For some seeds V(k) - Vmute is zero or negative at high codes, where the error has no value.
     - A higher trim lowers out, and a search keeps a bit while out stays above vcm. A code with no finite error counts as failed.
     - measurement tests with a non-positive difference; cal: trim_code against offset_before_mv; logic: the trim found for offsets of both signs up to the ends of the trim range, with the model's comparator in the loop
     - run
   * - DR14
     - minor
     - Channel charge of the widest a element gives a glitch of about 25 ns on an even-to-odd step.
     - The channel charge was larger than this case assumed and reached every step class. It is bounded by the design of R11.
     - click: click_mv, the project's row click
     - run
   * - R1
     - serious
     - A trim DAC that is only monotonic can have a 1.8 LSB step at mid-scale. Both searches then end at 63 and 2.1 mV remain.
     - Every trim step within 0.2 LSB of one LSB, over mismatch. The unit sources are sized for it. A group of units with common terminals is one device set with m and mult, which keeps the spread of the group's current, and the bit switches grow with their bit so that bit 6 keeps its headroom at ss_cold.
     - trim: dnl_lsb, the project's row trim_dnl
     - run
   * - R2
     - serious
     - After calibration at 1.8 V, a fall to 1.62 V raises R by about half and the muted offset moves by about 7 mV, while every row calibrates and measures at one supply.
     - The controller has a recal input that reruns the searches in mute with the bias on. The recal testbench calibrates at 1.8 V, lets the supply fall to 1.62 V over 2 us and recalibrates. Without mismatch the fall moved the muted offset by at most 0.04 mV at the four corners, because only the op-amp offset's share of it depends on the ladder's resistance. In one of two mismatch samples at tt it moved by 1.5 mV, and recal brought it back within 0.2 mV. Those figures are from the deck of commit 3bb9acb. On the present design (the muted current through the rail port, `signoff sim` of the recal testbench on the design of 2254077) the fall moved the muted offset by 0.003 mV at tt and 0.033 mV at ss_cold, and recal left 0.564 and 0.096 mV; in run S recal_offset read 0.564 mV at tt and 0.133 mV at ss_hot. The runs at ss_hot and ff_hot of that `signoff sim` did not finish within signoff's 20 minutes on a loaded machine, and the mismatch samples were not run again.
     - recal: offset_drop_mv, offset_recal_mv, the project's row recal_offset at tt and ss_hot; logic: recal reruns the searches
     - run
   * - R3
     - serious
     - The rows for the extracted attenuator pass on the schematic, whose netlist has no wire resistance.
     - The attenuator is drawn by layout/attenuator.tcl and passes DRC and LVS in its own analog configuration. Every transistor row of the whole circuit simulates its capacitance-only extraction, so err_0_63 and step are judged on it. The dump and sense wires are the kit's metal1 resistors in both views.
     - attenuator configuration: drc, lvs, divide_0_63; sweep and cal on the extracted netlist
     - run
   * - R4
     - serious
     - out had no defined load, so the amplifier was signed off almost unloaded.
     - The interface bounds the load at 5 pF in parallel with 50 kOhm to ground, and every bench that drives out carries it.
     - sweep, cal, psrr, loop
     - run
   * - R5
     - serious
     - The cal deck stopped at t = 0 at ss_cold and ss_hot, because the operating point with the supply at 0 V is singular on the trim DAC's gate line and inside a kit buffer.
     - The supply ramp starts at 0.3 V, the lowest start that converged at every corner, with every device still below threshold and en low.
     - cal at all four corners
     - run
   * - R6
     - serious
     - CI took 55 minutes. One sweep took 448 s of one thread, 420 s of it in a transient that read each code after 0.3 us.
     - The trim search and the codes step in one transient in backward Euler with the truncation error test off. The search pauses at the end of each 1 us slot, decides a bit from the muted output and loads the next trial by alter, and holds the code found 2 us; each code then dwells 1 us with steps of at most 0.1 us, the analog path's gate lines driven with 20 ns edges. A run that stops with a timestep too small is started again from an operating point a few codes earlier, past the start of the run that stopped. The trim DAC's unit groups are single device sets with m and mult, which took 680 transistors out of every transient. In the fresh-clone CI run on commit 6e59f77 the sweep of codes 0 to 191 took 97 s of one thread at tt, a cal run 183 s, and CI 1154 s wall on 8 cores.
     - sweep; CI wall time in the README
     - run
   * - R7
     - serious
     - Steps clicked. At tt, 127 to 0 dipped 89 mV below the muted level and then overshot by 132 mV, because the breaking gates threw their channel charge onto the ladder within nanoseconds.
     - Starved drivers shaped the make edge to about 15 ns and the break to about 80 ns, which fixed this case but left 26 to 154 mV on the steps between the lowest codes. R10 and R11 replace that design.
     - click
     - run
   * - R8
     - minor
     - The sweep read each code 0.3 us after its change, while the loop settles with about 130 ns, so codes 176 to 188 read up to 0.5 dB low.
     - Each code dwells 1 us in backward Euler with steps of at most 0.1 us (R6), which settles it to its operating point. At tt it agreed with plain operating points within 0.0010 dB at codes 0, 32, 63, 64, 127, 128 and 191, the largest difference at code 191 (`make typ`, then `make sweep-agree`, on commit dccbcf7).
     - make sweep-agree, after make typ
     - run
   * - R9
     - minor
     - A pending reason spoke of a session, and the README's results came from runs that had not finished.
     - Reasons speak of the design only. The README's results come from one whole sign-off run, named with its commit.
     - README
     - run
   * - R10
     - serious
     - The click testbench took only the eight steps of the cal deck. Steps it never took read up to 111 mV at tt and 168 mV at ff_hot (4 to 7), 102 mV at tt on 32 to 31, and 32 to 127, which switches 155 units, read 1.5 mV only because its 229 mV band hid the dip.
     - A click testbench of its own takes 40 steps through the controller: every cell boundary both ways, 2 to 3, 0 to 7 and back, 4 to 7, 8 to 15, 0 to 32, 32 to 127, 127 to 0, mute to and from codes 0 and 2, 0 to 255 and back and recal while code 0 plays. 0 to 255 and back carry the largest net charge of any pair of networks (doc/click_charge.md, generated from the netlist). A step reads both its excursion outside the band and its largest move against its own direction, so a dip inside a large band counts. The testbench's transient holds its step to 50 ns. On the step 1 to 2, the worst code step at tt, the sequence 0, 1, 2 read 5.224 mV as it runs and 5.199 mV with reltol ten times tighter (1e-5) and the step held to 1 ns (`DUFFEL_CLICK_SEQUENCE="0 1 2" signoff sim signoff/duffel.toml click --corner tt`, with and without DUFFEL_CLICK_TIGHT, on commit b3c8987; 5.237 and 5.202 mV on commit 6b2475e, before the terminations' and the steer's later changes), so the figure is the circuit's.
     - click: click_mv at every corner, the project's row click, on the worst step of each corner over the whole set, an unmute and a recal; `make click-full` for the whole set (doc/click_full.md); measure tests of the click reading
     - run, met at every corner over the whole set
   * - R11
     - serious
     - The charge is the net channel charge of every a element that makes less every one that breaks, about 37 fC a unit at tt and 50 at ff_hot, of which about 0.9 reaches sum at low codes. On 2 to 3 the making gates pass the channel threshold about 350 ns before the breaking one, so 1.9 pC forms while 0.56 pC is released. The budget is about 1 uA at sum, or 28 fC within one time constant.
     - Four changes, each tried first in a short deck (doc/failures.md). The unit is 3 by 0.5 um at the same w/l, a quarter of the charge. Each gate line is moved by a ramp driver at a fixed 0.5 uA, so the channel current at sum stays near 0.35 uA whatever the element's width. The controller changes a network in six stages (new terminations, new series elements, new entry, old entry, old series elements, old terminations), each held until its slowest line has moved, so that only the entries switch under current and the ladder's current shifts smoothly between the two paths. The narrow entries a4_0, a7_0 and a8_0 are padded to move in about 1 us, because a fast entry pulls its idle node from the rail to n0 at once. A step takes up to 20 falling edges, and the datasheet says so. Mute steps to the mute network before it steers, and unmute steers before it steps, so that the muted output keeps the network it was calibrated at. The terminations ramp at 2 uA, so that a new termination is fully on before the new entry draws current through it: at 0.5 uA they were not at the slow corners, and 15 to 16 read 120 mV at ss_cold (doc/failures.md). Over the whole set the design then reads at most 5.98 mV (1 to 2 at ff_hot, doc/click_full.md).
     - click: click_mv; sweep and divide on the new unit; logic: the stage sequence against a reference model
     - run, met at every corner over the whole set
   * - R12
     - serious
     - Recal loaded trim 64 at the rising edge that saw it, half a cycle before the mute network, so the user's code played with trim 64 and out moved by (trim - 64) times about 1 mV.
     - Recal now drops ready only. The controller mutes with the user's trim still loaded, the mute network first and then the steer, and loads trim 64 at the first rising edge at which it is muted, three edges after the steer moved to dump, once the steer's lines are at the rails. Held one edge, recal read 6.1 mV at tt while the steer still ramped; held three, 0.7 to 2.0 mV over the four corners. With the sequence 0 then recal (`DUFFEL_CLICK_SEQUENCE="0 recal" signoff sim signoff/duffel.toml click --corner tt --samples 8`, commit b3c8987), recal read 1.03 mV without mismatch and 0.96 to 4.09 mV over the eight samples; the sample with the largest offset before calibration (-12.8 mV) read 1.02 mV, and the largest reading, 4.09 mV with 20 nV s, came from a sample whose offset before calibration was +0.64 mV, where mute to 0 read 4.17 mV as well.
     - logic: recal while a code plays and while muted, trim held until muted; click: recal_click_mv from the recal edge to the load of trim 64
     - run
   * - R13
     - minor
     - At enable out rose to 248 mV above vcm and dipped below it before ready, and with en low during the supply ramp it sat between 0.04 and 0.5 V. Nothing recorded it.
     - None in the design, because out is defined only while ready is high. The cal deck prints the largest distance of out from the rail between en and ready and for 2 us after en falls, at every corner, and the datasheet gives them.
     - cal: pop_enable_mv, pop_disable_mv
     - run
   * - R14
     - minor
     - Full scale moves with the feedback resistor. At res high out reached 1.44 to 1.50 V at code 0 against 1.35 V in the pin table.
     - The pin table refers to the level at code 0 that the cal deck prints at every corner, and the datasheet gives it.
     - cal: out_code0_v
     - run
   * - R15
     - minor
     - The step figure held about 0.4 us of the controller's latency, since the code changes 100 ns after a rising edge and the selects move at the next falling edge.
     - The cal deck prints the latency from the code to the select edge and the settling after that edge besides the step, and the datasheet gives both.
     - cal: t_latency_us, t_settle_select_us, t_settle_us
     - run
   * - R16
     - minor
     - The division testbench tied sum to the outer dump source, 64 uV above the ladder's rail at 100 uA, which added about 45 nA at sum at every code, 0.037 dB at codes 0 to 63, 0.36 dB at code 128 and five times the level at code 255.
     - sum is held to the dump sense as the amplifier holds it, and the testbench reads every code from 0 to 255 and prints each one's error. The row divide_0_63 keeps codes 0 to 63.
     - divide, in the attenuator configuration
     - run
   * - R17
     - serious
     - Muted, the mirror's 100 uA left the attenuator's dump pin straight for the steer switch, while a playing code's current flowed through rdump (about 0.625 Ohm) to the rail, where dsense is taken. Every playing code sat one rdump drop below the state that the calibration nulled, 63.9 uV at tt and 88.3 uV at ss_hot. That drop was the whole of err_128_191 (0.70 to 0.84 dB in run R), and codes 192 to 255 read at or below the muted level (-13.6 dB at code 255 at tt).
     - The attenuator has a port rail at its rail, and the mirror's dump-side switch returns the muted current there, so rdump carries about 100 uA in both states and what is left is a gain error of rdump over Rf (commit 13a0d49). The nominal sweep now reads every code from 0 to 255.
     - sweep: err_128_191_db, err_192_223_db (the project's row err_192_223), err_224_255_db, nonmonotonic_codes (the project's row monotonic), nominal at the four corners; make sweep-full over codes 0 to 255
     - run
   * - R18
     - serious
     - Extraction is capacitance only (Magic's extraction with resistance stops with signal 11 on this layout), so no simulation holds the attenuator's wires. By the layout's geometry b7 (R/9) has about 16 Ohm in series, which reads +0.78 dB at code 64 (0.047 dB an Ohm), and b8h and b8 are built alike, so err_0_127 would be out of reach in silicon while CI reads 0.03 to 0.33 dB. The rail is a 1 um metal3 bus, 8.6 Ohm end to end.
     - Open. A redraw was made (commits 8cdfd81 to c73b628): the deep shunt elements in rows of their own beside a star point X where rdump, rsense and the rail port meet, each with a metal4 lead drawn as the kit's resistor in both views, tracks of metal2 with metal3 over them, buses on metal4, and a generated wiring table from the layout script's own wire list (layout/wiring.tcl). It brought every cell within 0.021 dB at ff_hot and the rail's drop to each top cell within 0.029 dB, with 19 elements still over 0.005 dB of wiring without a kit resistor, and a fault that draws the b7 lead narrow was caught by cell_rho. With it the whole-circuit transients at ss_hot stopped at start-up and a sweep sample misread one code, so it was reverted (2254077) and the design is still the old layout (doc/failures.md).
     - none on the current design; the datasheet says the wires are ideal
     - open
   * - R19
     - serious for a new user
     - In a fresh clone `make typ`, the README's first command, stopped at once because the attenuator's GDS was not built, and `make cal` stopped the same way.
     - Every target that simulates the whole circuit builds the GDS first (commit ab60fe6). In a fresh clone with an empty HOME, `make typ` ran to its figures in 72 s and `make cal CORNER=ss SEED=3` in 4 minutes 15 s of wall time (both on ab60fe6).
     - make typ and make cal in a fresh clone
     - run
   * - R20
     - minor
     - Documents described older runs: the datasheet's mismatch spread came from a sweep over mismatch on 7dc2650 with misses that a later run did not show, doc/crossings.md from 5355034, before the present unit and drivers, R2's recal figures from the deck of 3bb9acb, doc/sweep_full.md put the readings of codes 192 to 255 down to their small level, whose cause was R17, and the datasheet said that every select ramps at 0.5 uA, which is not true of t0, t6, a6_0 or the terminations' make.
     - The sweep over mismatch was run again over codes 0 to 255 on 72fc036 and the datasheet's section rewritten from it, with the cause of the deep codes' spread. The crossings were run again on fbba8f8. R2's recal figures were run again on the present design. The summary of the sweep over mismatch gives each band's worst code and sample and says nothing of small levels, and the datasheet has a table of every select's edges.
     - doc/sweep_full.md, doc/crossings.md, recal, the datasheet
     - run
   * - R21
     - serious
     - Stage 1 of a change makes the new terminations. Where the new network's top cell is an intermediate cell of the old network, its termination joins a live node to sum, and out moves toward the shorter chain's level before the later stages bring it back: 65 mV outside the band and 84 mV against the step at tt, 75 mV at ff_hot, on a step that the click set does not hold.
     - Open. An order of stages in which no intermediate network leaves the band, and an analysis of every one of the 65,792 ordered transitions.
     - none yet
     - open
   * - R22
     - serious
     - Recal loads trim 64 and reruns both searches from mid-scale, so the muted output steps by up to 30 mV (29.4 mV above and 11.1 mV below the muted band at tt). The click bench stops reading a recal where this starts.
     - Open. A recal that walks from the loaded trim instead of searching from mid-scale.
     - none yet
     - open
   * - R23
     - serious
     - The a and t gate lines reach vdd only through the ramp drivers' current sources, so supply ripple moves every active cell's ratio. At code 31 the psrr bench read 18.7 dB at tt and 14.4 dB at ss_hot at 1 MHz, against 38.5 and 25.6 dB at code 0, which the row holds.
     - Open. Gate lines held at their rail once a ramp is over, and supply rejection read at the worst codes.
     - none yet
     - open
   * - R24
     - serious for margin
     - The enable row holds code 0. A first code whose first change makes a slow series element (code 18 and others of that class) reaches its level only with stage 5: 38.66 us at tt and 38.77 us at ff_hot against 40 us, and en raised just after a rising edge adds 0.58 us. The datasheet's statement that the first code has its level once its entry is in is wrong.
     - Open. The first network change after calibration made behind the steer, and the enable bench at the slowest first code.
     - none yet
     - open
   * - R25
     - minor
     - The long-hold set holds a6_0's fast make, so every make of a6_0 blocks the controller for 4 us. recal is sampled on rising edges only, and code and mute are not synchronised. The idd figure leaves out the co-simulated controller. The click row is nominal, and with 8 mismatch samples at tt the worst step read 4.09 mV.
     - Open.
     - none yet
     - open
