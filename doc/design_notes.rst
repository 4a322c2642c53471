Design notes
============

Each entry is a failure met while building the converter, with its cause and the fix
taken. Figures come from schematic simulations unless the extracted comparator is
named, and name the bench and corner that gave them.

Sampler
-------

Charge injection acted as a gain error
   The first transmission gates (65 um NMOS, 75 um PMOS) met the 20 ns time constant
   at ss_cold, but the pedestal at the sampling edge reached 1.3 to 2.8 LSB at full
   scale (sampler_hold, all corners). Both devices release a channel charge that
   rises with the input level, so a complementary gate cannot cancel the slope, and
   a slow edge alone only halved it because the charge leaves through the 1 kOhm
   source and shows on the plate. Half-size dummies on the plate cut the pedestal to
   0.14 LSB but hung 340 fF of non-linear capacitance on each plate. The fix is a
   staged turn-off: the main gates ramp down in about 3 ns on straight mirrored
   ramps, dummies on the input side take their charge back, and a small finishing
   gate holds each plate to its input until that is over, then opens on its own slow
   edge. The pedestal is now 0.10 LSB at tt, 0.05 at ss_cold and 0.16 at ff_hot
   (sampler_hold).

Input-side dummies alone did not cancel
   The dummy channel forms after the plate is already cut off, so a single gate with
   input-side dummies left 1.5 LSB at ff_hot, which is why the first sampler had a
   finishing gate. The boosted sampler's switches are about 15 times smaller, and its
   input-side dummies alone hold the pedestal within 0.17 LSB (sampler_hold).

Exponential gate edges left a slow tail
   Poly RC edges on the main gates left 0.4 to 0.6 LSB still moving 4 ns after the
   edge, because the dummies kept releasing charge through the source resistor.
   Saturated LVT ramp devices (1.4/0.5 and 3.5/0.5) give straight ramps and 0.04 LSB.

Finishing delay timed from SAMPLE
   An RC delay from SAMPLE ran from 3.8 ns (ff) to 12 ns (ss) and fired before the
   main ramp ended at ff_hot (0.43 LSB). It is now timed from the main gates.

Worst level between grid points
   Eleven input levels showed a worst time constant of 18.0 ns, while the real worst
   was 24.1 ns at 0.55 V, between two of them. sampler_tau now scans 41 levels 25 mV
   apart and then 5 mV steps around the worst one.

NMOS leakage was overestimated
   The plan assumed about 0.3 nA/um off-leakage at ff_hot. The kit model gives
   17 pA/um, so NMOS leakage does not limit the switch width.

PMOS leakage at 1.1 V and 70 C
   In hold the PMOS gate sat at VDD, which at 1.1 V is only 0.1 V above a 1.0 V
   plate, and the LVT PMOS then leaked about 5.5 nA/um. Droop was 7.0 LSB at ff and
   70 C with 1.1 V (sampler_hold). The gate drivers now run from VBOOST, about 0.4 V
   above VDD, so the PMOS gates sit above the plates in hold and the NMOS gates rise
   above VDD in tracking. The switches shrank to 2 um NMOS and 4 um PMOS a side, and
   droop at ff, 70 C and 1.1 V is 0.13 LSB (droop, schematic).

A lifted gate leaks back through its pull-up
   A gate bootstrapped above VDD by a capacitor leaks back through the pull-up that
   brought it to VDD, whose n-well diode is then forward-biased. The drivers' pull-ups
   therefore sit in an n-well on VBOOST, and VBOOST is a held rail from its own pump.

DAC
---

Slow bottom-plate pull-up
   A 2 um pfet_01v8 pull-up on VREF has 1.0 V of gate drive, about 24 kOhm um at
   ss_cold, and settled the 16 Cu trial in 21.9 ns at tt. LVT pull-ups at 0.35 um
   (4 um for weight 16) settle it in 9.4 ns at ss_cold (cdac_settle).

Top-plate stray exceeded one Cu
   The comparator's input pair and multiplexer put 63 to 74 fF on each plate and the
   first sampler 62 to 78 fF, so with 15 fF of estimated wiring the stray was about
   150 fF against 1 Cu of 82.8 fF, and no dummy could make it up. The DAC ran about
   2.5 % short, and the full-scale gain error on the first blocks was -0.87 LSB at tt,
   -0.68 at ss_cold and -1.12 at ff_hot (dac_gain). The boosted sampler (7 fF), the
   smaller input pair (55 fF at tt, comp_cap) and a 5.3 um unit (119 fF a Cu) bring
   the stray to about 0.7 Cu, so a dummy exists again.

Small-signal stray set the dummy too large
   With the dummy sized from the small-signal strays (77 fF at tt), dac_gain read
   -0.07 LSB at tt and -0.21 LSB at ff_hot on the 4.85 um unit. Over a full-scale
   swing the junctions on the plates add about 7 fF, and the stray does not scale with
   the MIM corners, so it weighs most at ff_hot, where the MIM capacitance is low.
   The dummy is now sized from the 84 fF that dac_gain implies at tt, and the unit was
   grown from 4.85 to 5.3 um, which gives +0.02 LSB at tt, +0.11 at ss_cold and -0.12
   at ff_hot.

Comparator
----------

First cut too slow at ss_cold
   Regular-threshold trim units, no cascode and 1 um multiplexer switches took 40 ns
   to decide 1 mV at ss_cold. The off-state trim units alone put 12 fF on each
   integration node, and the high-resistance multiplexer let the input dip 70 mV at
   the clock edge. LVT trim units, a cascoded input pair and 5 um multiplexer gates
   bring it to 13.9 ns (comp_decide).

Trim step doubled at the fast corner
   Regular-threshold units lost their channel as the integration node fell at
   ss_cold, so the step at ff_hot was twice that at ss_cold. LVT units bring the
   ratio to about 1.35 (comp_trim: 1.86 mV at ss_cold, 2.61 mV at ff_hot).

Cascode clocked with the latch
   A cascode gated by CLKC shared charge from the integration node into the
   discharged pair drains and gave a trim-dependent head start (6.8 mV step at
   ff_hot). Its gate is now tied to VDD.

Decisions not monotonic in the input
   With ngspice's default tolerances the fast corners gave decisions that were not
   monotonic in the input, so the servo in comp_offset never settled. The decks that
   resolve flip points run with trtol=1 and reltol=1e-4.

VCM sag above its budget
   Each evaluation forms the input pair's channel, and behind the divider with 1 pF
   this sagged VCM by 7.7 mV at tt and 16 mV at ff_hot (comp_decide, first pair),
   against a 5 mV budget. The pair is now 7.7 um2 a side, VCM has 2 pF with half the
   divider resistance, and the sag is 1.3 to 7.2 mV. The flip point at the sagged
   common mode differs from the one at 0.5 V by 0.31 mV at ff_hot (comp_decide),
   under the 0.5 mV allowed. The lower resistance drew 4.3 uA from VREF, so the
   divider is now switched off once calibration is done (vcm_check, 0.2 nA off at
   ff_hot), and analog power at tt fell from 11.3 to 7.1 uW (adc_step).

Input pair at the offset floor was too slow
   A 3.7 um2 pair took 32.8 ns to decide 1 mV at ss_cold in conversion mode. A
   shorter channel made it worse, because the LVT threshold rises below 0.35 um. The
   pair is 4 fingers of 5.5/0.35 a side (7.7 um2), which decides in 17.0 ns there
   (comp_decide) and still sets the raw offset sigma near 3 mV.

LVT PMOS below 0.35 um has no model
   A pfet_01v8_lvt drawn at 0.15 um stops ngspice with "could not find a valid
   modelname". The VCM divider's top switch is drawn at 0.35 um.

Trim row on the integration node
   The first drawing put the 31 trim units of a side in one 32 um row with a met2
   track on dp, 13 fF of wiring, and at ss_cold the trim range fell to 23 mV and the
   decision time rose to 24.3 ns (extracted). One poly bar contacted beside the
   largest bit, with each bit drawn as fingers of one width, brings dp to 4.6 fF.

Square wire ends shorted a node
   Square-ended met1 wires shorted xp to xp_b at the buffer link, which LVS found.
   Square ends are used on met3 and met4 only.

Mirrored half without its trunk
   Mirroring the drawn half copied a CLKC link to a side with no trunk, so the right
   reset gates floated (LVS). The CLKC trunk is drawn in both halves.

Calibration decisions named internal devices
   comp_decide's calibration mode set a threshold shift on the input fingers by
   instance name, which the flat extracted netlist does not have. A current between
   the latch inputs, switched on with CAL, now acts through the VCM ties as the
   offset, and is searched on a log scale because the ties conduct thousands of times
   less at ss_cold than at ff_hot.

Low input common mode at ss_cold
   At the crossings, adc_step at a 0.45 V input common mode and ss_cold read five of
   six code centres one code off, exactly at the convert limit. In that run cmp_p
   settled 25.0 and 26.2 ns after the comparator clock in two decisions, against
   9.8 ns at most at 0.55 V, so the pair's lower current at the low common mode
   pushes decisions past the logic's capture. The next entry gives what was done.

Pair in weak inversion at 0.45 V
   At a 0.45 V input common mode and ss_cold the input pair runs in weak inversion
   with about a quarter of its current at 0.5 V, and in a StrongARM latch that
   current drives regeneration as well as integration. A 12.6 um2 pair and an 8 um
   tail take the slowest conversion decision there from 25 to 29 ns down to 23.5
   to 25 ns after the comparator clock (adc_step, extracted). An LVT cascode gave
   nothing, and an LVT tail gave 1.25 ns for its off-state leakage, so neither was
   taken. With the routed logic's delays in the co-simulation, two of three
   fixed-seed samples still capture a decision between logic levels, and the row
   is listed.

Kickback capacitor sized at ff_hot
   With the wider pair the flip point at the sagged VCM moved 0.50 to 0.52 mV at
   ff_hot, against 0.5 mV allowed. A 12 fF neutralising capacitor gives 0.39 mV. At
   15 fF VCM overshoots upward and the shift returns to 0.50 mV.

Trim range grows slowly with the unit
   The range to code 30 at ss_cold grows only logarithmically with the trim load.
   Trim units 19 % wider added 0.6 mV, while the wider pair took the range from
   27.7 to 31.1 mV (comp_trim).

Stretched layout crossed a track
   The pair grows by moving every shape above three cut lines. The first cut at
   11.25 um crossed the CAL met4 track and stretched it into a 3.8 um plate, which
   LVS and the stray showed. The cut is now at 11.15 um, clear of any track.

Kickback capacitor against the multiplexer
   Grown in place, the neutralising capacitor came within 1.2 um of the
   multiplexer's met3 (capm.2b_a, capm.11). It now grows down and outward.

DAC gain after the wider pair
   The larger comparator stray gave -0.335 LSB of gain error at ff_hot with the old
   dummy. The dummy went from 30.8 to 6.8 fF, with the generator's floor lowered to
   5 fF so that one is still drawn. The spread from ss_cold to ff_hot grew from
   0.24 to 0.28 LSB, and about 0.005 LSB of margin is left.

Boosted rail
------------

Pump drivers loaded the rail
   A level shifter on VBOOST that switched the pump at 16 MHz charged 15 to 20 fF of
   switch gates every cycle, several times the sampler's 114 fC a frame, and the
   loaded lift fell to 0.21 V at tt. The pump's switch gates now swing only to VDD,
   with standard-Vt switches that leak about 1 nA when off.

Detector-regulated pump never settled
   The first rail had two pumps gated by clocked level detectors and a clamp. The big
   pump stopped at its detector, the small one lifted the rest too slowly, and the
   sampling-edge dip fired the big pump again, so VBOOST took about 6 us to settle
   and rippled 57 to 103 mV (boost_check). It was replaced by a timed lift of part of
   the reservoir from VSS to VDD, 170 to 330 ns after power-up, and one pump whose
   charge per cycle falls to zero near 1.33 VDD, which bounds VBOOST and the flying
   node without a clamp (settle 224 to 531 ns, ripple 19 to 25 mV).

Transfer switch closed before the plate rose
   With the flying node still at VDD the transfer switch took charge from the rail, a
   31 mV dip every cycle. Skewed gates now close the transfer switch only once the
   bottom plate is nearly up, and the precharge switch only once it is nearly down.

Pump dead at ss_cold
   Long standard-Vt PMOS devices barely conducted at 1.1 V and 0 C, and the precharge
   switch lost drive to body effect from its well on VBOOST. These devices are LVT,
   and the precharge switch has its own n-well on the flying node.

Leakage at ff_hot
   An LVT hold switch and 0.15 um pump switches pulled the unloaded level from 1.76 to
   about 1.69 V at ff_hot. They are standard-Vt, the pump switches at 0.35 um.

Sampling-edge dip outside the settle window
   With 3 pF the 82 fC dip at each sampling edge left VBOOST outside its 20 mV window
   at ff_hot (settle 1533 ns). The reservoir is 4 pF.

Rail lifted only at power-up
   The start-up timer ran once from the supply ramp, so a rail that leaked back to
   VDD during a sleep with CLK stopped was never lifted again, and the first frames
   after a reset would track slowly at ss_cold. The boost now takes RST_N, and reset
   empties the timer, which drops the lift and ties VBOOST to VDD. The lift fires
   again 127 to 271 ns after release (boost_rearm). When reset asserts, the rail
   dips 33 to 49 mV below VDD before the hold switch clamps it.

Settle window after a reset
   The sampler draws nothing until the first sampling edge, so after a re-arm the
   rail rises 20 to 35 mV above its loaded mean and takes several frames to come
   down at ff_hot. A window 20 mV either side of the loaded mean read 1311 ns at tt
   and 2311 ns at ff_hot. A higher rail only speeds tracking and the rows on the
   highest rail and flying node bound it, so boost_rearm times the last instant at
   which VBOOST is more than 20 mV below its loaded mean.

Timer fired during a slow ramp
   With RST_N tied high the timer fires before a 1 us supply ramp ends, and the
   pump alone finishes 3.3 to 3.8 us after the ramp (boost_ramp). With reset held
   until the supply is up, the lift fires at full supply on 1 us and 10 us ramps,
   so the datasheet asks for that.

VCM after a long sleep
   With the divider off VCM drifts toward 0 V, and from 0 V it needs 0.74 us of
   reset at ss_cold to settle within 0.5 mV before the sign decision (vcm_check).
   A divider stiff enough for any reset would draw about four times the current in
   every reset and would change VCM's impedance in calibration, so the datasheet
   asks for a reset of at least 1 us after a sleep instead.

Pump power above its budget
   The sampler's drivers and the rail draw 2.16 uW at tt against the plan's 2 uW,
   and about 1 uW of it is the pump's switching at 16 MHz. A pump clocked at half
   rate by a toggle flop draws 1.67 uW, but the loaded level then spreads further
   against VDD across the corners. One lift capacitor can no longer land within
   20 mV of it everywhere, and the slower pump closes the gap too slowly. The half
   rate failed boost_startup at tt and ff_hot (1531 and 3531 ns), a smaller lift
   fixed tt and not ff_hot (2531 ns), and an 85 fF flying capacitor with either
   lift failed ff_hot or ss_cold (2531 or 1032 ns). The pump's charge a cycle and
   its switching energy both follow the clock rate times the flying capacitance,
   so the full-rate pump is kept and the budget is listed.

Logic and co-simulation
-----------------------

Wide co-simulation vectors came out garbled
   With one 48-bit output vector the upper bits of d_cosim's outputs were wrong. The
   Verilator shim shifts an int for each bit, so vectors must stay under 32 bits.
   The co-simulation view now has two 24-bit output vectors.

Bit order of d_cosim vectors
   A d_cosim node list maps its first node to the vector's most significant bit. The
   top level lists every vector that way.

Library name from vlnggen
   vlnggen names its library after a .v source and names a .sv build plainly .so.
   The Makefile renames it.

Output budget against the DAC allowance
   The plan gives the DAC 25 ns of the clock's high half, which leaves the logic
   6.25 ns after the rising edge. At ss_n40C_1v28 the clock tree and flop alone
   take 5.3 ns, and dac_na[2] missed by 4.3 ns. The DAC settles a trial in 9.4 ns
   at ss_cold (cdac_settle), so the flow now requires the analog controls 12.5 ns
   before the clock falls.

Delay cells as port buffers
   The flow's port buffers defaulted to clkdlybuf4s50_1 delay cells, which put
   comp_clk 7.35 ns behind the falling clock edge. The buffers are now buf_2, and
   the delay is 3.58 ns at ss_n40C_1v28.

No gating check on the comparator clock
   OpenSTA inferred no clock-gating check for the nor2b cell that forms comp_clk,
   and the data checks that stand in for it were paired one period early. A
   multicycle setting on the enable pin corrects the pairing. The glitch check
   is then met by 0.20 ns at ff_n40C_1v95.

Power bench accepted a skipped step
   The first logic_power check accepted any code inside the first frame, so a
   sequence that skipped a step passed. It now requires the first code just
   after 1905.5 ns, the RTL's edge.

Logic seemed to skip steps at ss_cold
   On kit cells at 1.1 V and 0 C the step counter jumped from 4 to 7, and frames
   came 12 cycles apart. The gate-level deck had kept adc_step's 10 ns step
   ceiling, whose logic is event-driven. With flops made of kit cells, steps of 4
   to 6 ns after a clock edge let a flop's output follow its D input while the
   clock was still high. A 0.25 ns ceiling gives the RTL's sequence and 1000 ns
   frames, and takes about 2 ns off the measured output delays.

Power bench released reset inside a clock edge
   logic_power released reset 3.5 ns after a rising edge, which at ss_cold falls
   inside the clock's slow edge at the logic, so the synchroniser took it one cycle
   early against the RTL's run. The release now comes 28.5 ns after the edge, as in
   the converter decks.

Gate-level top level after the split
   When sar_control was split out of sar_adc, the gate-level script lost its end
   marker and cut the top level short. It now replaces only the control view's
   co-simulation core.

Setup slack lost with the latch clock gate
   With comp_clk from the kit's latch clock gate, the path from cmp_p to the trim
   register came out at -0.08 ns at ss_n40C_1v28, against +0.395 ns before. The
   old nor2b gate had made clock-tree synthesis split the tree, which gave every
   flop 0.76 ns more latency, and cmp_p counts from the ideal edge. The resizer
   could not repair it with a setup margin or footprint matching. A registered
   flag for the calibration search steps shortens the trim register's logic, and
   the slack is now 1.21 ns.

Routed power bench timed out
   The routed netlist with its wire loads takes about 7 CPU-minutes to simulate,
   against 4.6 without them, and with the flow in the same bench the run passed its
   10-minute limit. The limit is now 15 minutes.

Logic power with the clock tree
   logic_power on the synthesised netlist read 6.48 uW at tt. The routed netlist
   with its clock tree, port buffers and SPEF wire loads reads 16.97 uW, and
   17.56 uW once the comparator clock's gate left the block (CI run of 4177847),
   so most of the logic's power is the tree.

Measured delays in the co-simulation
   The co-simulation lumped 400 ps on every logic output. It now carries the
   gate-level figures at ss_cold in eight groups. A first cut ran 0.07 to 0.16 ns
   long, because the bridges and the input threshold add about 0.3 ns, not 0.2 ns.
   A deck that repeats the gate-level measures on the co-simulation trimmed them
   to within 0.05 ns. The ss_cold figures serve every corner as the slowest case,
   since the kit's Liberty stops at 1.28 V and no other corner has a measurement.

Co-simulation takes cmp_p late
   The co-simulation takes cmp_p at the clock edge, but at ss_n40C_1v28 the routed
   logic needs it at its port 5.8 ns before the rising edge (6.54 ns from the port
   to code[1] and 1.54 ns of setup against 2.55 ns of clock latency). The
   co-simulation therefore gives the comparator more time than the routed logic
   does, and this is listed.

Comparator clock behind the block's clock tree
   comp_clk came from a latch clock gate inside the routed block, after its clock
   tree and a port buffer, and left 4.8 ns after clk fell at ss_cold. The logic now
   brings out its registered enable, and a kit clkinv_2 and dlclkp_4 on the clock
   input buffer form CLKC in the control view, 3.31 ns after the CLK pin falls at
   ss_cold (comp_clock). A dlclkp_2 gave 3.97 ns and a clkbuf_4 input buffer 3.49 ns.

Kit cells missing from the model's runs
   model_agree stopped on an unknown clkinv_2, because the model's block runs copy
   a fixed list of kit cells into their netlist. The clock gate's two cells are on
   the list now.

Routed delays moved with the route
   Taking the clock gate out of the block changed the placement, and the gate-level
   output delays moved by -0.8 to +0.45 ns. The co-simulation's groups carry the
   new figures, and the converter benches were run again on them.

Power bench step counter jumped
   On the new route logic_power's step counter jumped from 6 to 15 at one edge, so
   the second frame came 8 cycles late. With steps of up to 1 ns the top step flop
   followed its D input while clk was still high, the artefact that the gate-level
   deck avoids with its 0.25 ns ceiling. The bench now holds the step to 0.5 ns.

Co-simulation took cmp_p at the clock edge
   With the clock gate at the pin, every stepped conversion at 0.45 V and ss_cold
   read right in the co-simulation, yet its slowest decisions settle 25.6 to
   28.4 ns after clk falls, and the routed logic needs cmp_p by 25.29 ns
   (logic_flow's cmp_p_required_ns at ss_n40C_1v28). The co-simulation now delays
   cmp_p by 5.96 ns into the logic core, and the benches judge each capture 5.96 ns
   before its edge. The 0.45 V row then misses again and is listed. Three attempts
   to shorten the path from cmp_p in the routed logic gained nothing.

Model
-----

Integration-node estimates misled the trim search
   The zero of dp - dn where their mean crosses VDD/2 is not the decision's flip
   point. It was off by up to 2 mV at small trim codes and by about 35 % of the
   shift at large codes, so at ff_hot the centres of the large codes fell where
   the latch saturates. Every code is now read on the latch, in five stages, with
   estimates fitted to the codes already read.

Trim search oscillated
   At tt two N-array codes bounced between a pair of readings above and a pair
   below the flip point, because each pass used only its own pair. All readings
   are kept, and the closest bracket across passes is used.

Latch readings with a coarse time step
   A 1 to 2 ns step ceiling moved the latch readings by up to about 1 mV at the
   input against 0.25 ns, and made them look dependent on the previous decision.
   0.5 ns stays within 0.1 mV and is kept.

Sizing the model's circuit fault
   With the model's parameters, one missing unit of the P-side weight-16 A half
   costs 0.9 dB and two cost 3.1 dB, so neither fails the 33 dB row. The planted
   fault leaves four units out, which gives 31.2 dB at tt and ss_cold.

A sample's offset slowed the trim search
   With the kit's mismatch on, an offset of 4 to 5 mV cost three extra passes of
   the first stage over three codes, because the guesses for codes 1 and 2 fell
   outside their spans. Zero trim is now read alone first, and the fit is anchored
   at the highest code read, which also saves 13 to 20 CPU seconds a corner.

Pedestal against level missing
   The model tracked each plate with the sampler's resistance against level only,
   and on sampler_hold's load it gave a third of the transistors' sampled sine
   distortion at ff_hot (0.0049 against 0.0161 LSB). There the sampling pedestal is
   compressive, 8 mV/V at small levels against 5.7 mV/V at full scale, and it
   outweighs the lag. A pedestal block run on the real top-plate load now feeds a
   step at each sampling edge. On sampler_hold's load (model_hold_load) the model
   gives 0.0961, 0.0164 and 0.0210 LSB at ss_cold, ff_hot and tt, against 0.0976,
   0.0161 and 0.0153 LSB on transistors, so it errs 0.006 LSB high at tt. On the
   converter's own load the model reads 0.14 LSB at ss_cold, which the short
   transistor Nyquist record cannot resolve.

Testbench and model raced at the sampling edge
   The testbench read the plates on the same edge on which the model applies its
   pedestal, so their order was undefined. The testbench reads 1 ps after the edge.

Benches
-------

Maximum time step
   A deck whose tran step is 0.25 ns also takes that as its largest internal step.
   adc_step took 143 s at tt that way and 48 s with a 2 ns ceiling, with the same
   codes and power.

Power window during the supply ramp
   At ss_cold SAMPLE glitched low during the supply ramp, and the power average
   started there. The window now starts at the first sampling edge after cal_done.

Default tolerance in adc_step
   adc_step ran at reltol=1e-4, which comp_offset needs for its flip points. Its
   conversions sit at code centres, at least half an LSB from any flip point, and a
   calibration decision that turns the other way moves the trim word by one code. At
   the default tolerance the codes, trim word and power are unchanged at tt (0 LSB,
   11.30 against 11.28 uW) and the run takes 121 instead of 320 CPU seconds.

Tolerance cannot change inside one transient
   To tighten reltol only around decisions, comp_offset was paused at the edges of
   decision windows with stop when time = T, and each resume ran after an option
   command. The figures came out identical whether the option in the windows was
   1e-3 or 1e-4, so ngspice keeps the tolerance that the run started with. The deck
   keeps reltol=1e-4 throughout.

Flip-point bracket at ss_cold
   In the 200-sample yield at ss_cold, 14 samples gave no value because the last
   bracket of a flip-point search spanned 0.056 to 0.101 mV against the 0.05 mV that
   comp_offset then accepted. Each decision's kick is still settling on the tracking
   plates at the next decision, so the bracket cannot close further. The acceptance
   is now 0.15 mV, which bounds the flip point to 0.075 mV against the 3 mV stretch
   row.

Boosted rail in the converter decks
   The first rail's pumps switched every clock cycle, and in comp_offset they cost
   about half of the run: 105 CPU seconds at tt with sar_boost, 55 s with VBOOST from
   an ideal source (a diagnostic run only, never a bench). The rebuilt rail brings
   comp_offset to 91 s at tt.

Servo gate pulses paced the offset bench
   The flip-point servo's gate, a pulse source with four corners every cycle, ran
   from the first cycle, and every corner is a breakpoint. From power-up to the
   first search it only cost time points, and moving its start to the first search
   took one comp_offset run at tt from 43 to 32 CPU seconds with the same figures
   (0.225 mV calibrated and 0.183 mV raw flip point, nominal sample).

Whole converter in the offset bench
   comp_offset simulated the whole converter, although the logic keeps the sampler
   tracking and the DAC at mid through calibration and test mode. The bench now runs
   the comparator, the common mode, the DAC with its controls on their mid levels and
   the logic with the comparator's drivers, and drives the plates through the 1 kOhm
   source alone. The logic's view was split for this into sar_control, which holds
   those drivers, and the conversion drivers in sar_adc. At tt the nominal flip
   points moved by 0.013 mV (0.212 to 0.225 mV calibrated, 0.193 to 0.183 mV raw) and
   one run fell from 69 to 43 CPU seconds. The searches were shortened at the same
   time, to 10 decisions from 12 mV and 11 decisions from 24 mV, with the same
   0.047 mV final bracket. Note that the mismatch draws follow the netlist's device
   order, so sample n of the new bench is another mismatch set than sample n of the
   old one.

Sampler too slow for a larger unit
   Growing the DAC unit to 5.8 um for more gain margin put sampler_tau at 22.9 ns at
   ss_cold on the rebuilt rail, whose lift there is 0.34 V. The unit is 5.3 um, and
   the switch fingers grew from 2 to 2.2 um (NMOS) and 4 to 4.4 um (PMOS), which gives
   17.9 ns. The plate-side diffusion had carried the full area and the input side the
   half, the reverse of the fingering, and was swapped at the same time.

