Design notes
============

Each entry is a failure met while designing a block, with its cause and the fix. Figures are from
``signoff sim`` runs of the named bench at the typical corner unless another corner is named.

Schmitt trigger
---------------

Copy current 16 % above the shunt current
   The first copy of the shunt current had its drain on the comparison node (about 0.55 V) while
   the shunt sat at Vx (0.19 V). The short-channel output conductance of sg13_lv NMOS at that drain
   difference gave 34.1 uA against 29.4 uA. Fixed with a cascode on the copy, so its drain sits near
   Vx as the shunt's does.

Comparison-node clamp moved both thresholds
   A PMOS clamp (gate at VSS) limited the comparison node swing, but it conducted a few uA at the
   inverter trip point, so IL2H came out at 26 uA and IH2L at 7.8 uA instead of 30 and 10 uA.
   Without any clamp the node rose towards VDD, the I0 source lost saturation, and I0 was short at
   the moment of decision. Fixed by replacing the clamp and plain inverter with a transimpedance
   stage: an inverter with a 40 kohm rppd feedback resistor decides at zero net current and keeps the
   node within a few tens of mV of its trip point near the decision.

Comparator delay of 6 to 10 ns an edge
   With a high-impedance comparison node of about 50 fF and an input current ramp of about
   1 uA/ns, the node needed 6 ns or more to swing from a rail to the trip point. The transimpedance
   stage removed most of it. The delay is now about 2.1 ns an edge (schmitt bench), still above the
   1.5 ns of the plan.

Transimpedance decision offset of 5 uA
   The second inverter tripped about 50 mV away from the self-bias point of the first, so at the
   decision a current of (50 mV)/R still flowed in the feedback resistor. Fixed by making the second
   inverter a scaled copy of the first, including its EN footer.

Input loop oscillated at 85 MHz
   An NMOS source follower was added between y and the shunt gates to give the follower headroom.
   Its pole on the shunt gate capacitance sat below the loop's crossover and the loop oscillated
   after every edge. A capacitor across the level shift stopped the ringing but slowed the loop so
   much that Vx moved by 50 mV a cycle. The level shift was removed.

Comparison swing coupled into vb
   The copy cascode first shared its gate with the follower (vb). The comparison node swing
   reached vb through the cascode's gate-drain capacitance and moved Vx by tens of mV each edge.
   Fixed with a separate branch for the cascode gate (vbc) and a 0.34 pF MIM on vb.

Shunt in triode at the top threshold
   A 5u/2u shunt needed more than Vx = 0.16 V of drain voltage at 50 uA, so the copy no longer
   matched it. Fixed with a 10u/1u shunt and copy and Vx raised to 0.22 V.

Shunt current lagged the input current by 3 uA
   The shunt and copy gates (0.7 pF) were slewed by a 5 uA follower bias, so the copy lagged the
   ramp and both thresholds came late. Fixed with a smaller gate area and a 10 uA follower bias.

OTA-regulated input too slow
   A PMOS-input OTA holding x at VREF/4 with a second OTA regulating the copy drain gave the right
   static thresholds (29.9 and 9.6 uA), but at 66 degrees of margin its crossover was only 45 MHz,
   set by the pole at x from the shunt drain and the OTA input. The copy then lagged the input by
   about 1/(2 pi fc), 3.5 ns, and the edges took 4.5 and 15 ns. The flipped voltage follower, whose
   x node is held by the follower's 1/gm, was kept. The first cascode-regulating OTA was also wired
   with the wrong sense: a cascode's gate must fall when its source rises, so its inputs had to be
   crossed.

Vx from stacked diodes
   Two stacked weak-inversion diodes (10u/0.5u) for vb made Vx fall 1.3 mV/K, to 0.114 V at 85 C.
   The shunt then left saturation at the top threshold, IL2H rose to 31.9 uA and the falling edge
   took 3.7 ns. With 3u/0.5u diodes Vx fell 1 mV/K, but the follower had only 0.115 V of headroom
   at 0 C. The single diode was kept.

Faster trigger spread the range under mismatch (second attempt on range_high, osc and drift)
   A redrawn trigger levelled the shunt gate above the follower's drain, cascoded the I0 switch,
   clamped the comparison node, shortened the first two inverters to 0.25 um, buffered the second
   stage, and used a 10u/0.5u shunt and copy for a faster input loop. Its edges were 1.94 and
   2.00 ns at typ, 2.98 and 2.92 ns at slow and 1.67 and 1.77 ns at fast (schmitt bench, against
   3.02 and 2.26, 5.01 and 4.16, 2.47 and 2.34 ns), and the input resistance fell to 2.5, 1.8 and
   5.8 % of Rin (input_loop). Code 64 at slow rose to 16.09 MHz (osc bench) and code 127 at slow
   to 20.07 MHz (codes bench), both met, with code 0 at fast at 19.64 MHz and steps of 0.33 %.
   But 16 mismatch samples of the ends bench at fast spread code 0 from 17.86 to 20.64 MHz
   (sigma 3.2 %, about twice that of the kept trigger), and three samples passed 20 MHz, so
   range_low_mc would have been lost. Halving the shunt and copy area explains a factor of about
   1.4; the rest was not traced. The trigger was not kept. Its speed with the matching of the kept
   input stage is the next step.

Regulated common-gate trigger not kept (second attempt on drift and osc at slow)
   The follower and its copy were replaced by a regulated common-gate input: a 40 uA nb sink at
   x, a common-gate device carrying the sink current less Iin to the comparison node, a PMOS level
   shift and an NMOS common-source stage holding x. I0 became a cascoded NMOS sink switched onto
   the comparison node in the charge phase, and the decision stage a PMOS transimpedance stage of
   10 uA with a 100 kohm feedback resistor and a one-to-one replica stage, both biased from Iu.
   Its input resistance averaged over the threshold swing was 0.71 % of Rin at typ (input_loop,
   loop broken by an inductor at the level shift's gate, 70 degrees of margin), and code 64 at slow
   rose to 16.22 MHz (osc, slow). But its delay sum from vcap at 9.75 mV/ns was 4.88 ns at typ and
   moved by 2.50, 3.36 and at least 2.70 ns over 1.08 to 1.32 V and 0 to 85 C at typ, slow and fast
   (schmitt bench, each corner), against 0.16 ns: Vx rose 1.1 mV/K, the input loop's crossover fell
   from 96 to 54 MHz when hot, and the decision stage still slowed hot and at 1.08 V. Trimmed at
   typ (code 99) the macro then drifted -7.6 to +1.2 % (trim bench, typ, with the lean DAC and the
   enable latch), no better than the kept trigger's -7.0 to +1.9 %. Dumping I0 into the first
   stage in the discharge phase also put the lower threshold about 1.5 uA low, so the duty at fast
   was 57.4 % (osc, fast), the supply current at typ 206 uA, and input_loop found no operating
   point at slow. Rows already met would have been lost, so the cell was not kept. Its input stage
   meets the input-resistance budget; the decision stage's delay change is the open problem, and
   a bias that rises with temperature for both the input loop and the decision stage is the next
   step.

Follower headroom from a longer shunt not kept (third attempt on drift)
   In the kept trigger Vx rises about 0.6 mV/K and y falls about 0.5 mV/K, so hot the follower
   keeps only about 60 mV of drain voltage at the lower threshold and leaves saturation. Scratch
   operating-point sweeps at 1.2 V with the lean DAC and the real bias cell (not committed) put
   the input resistance averaged over 10 to 30 uA at 0.9 and 5.2 % of Rin at typ for 0 and 85 C,
   and 1.2 and 11.3 % at fast; in the input_loop bench (largest value over 0 to 40 uA) the kept
   trigger reads 2.4 and 27.1 % at typ and 5.5 and 30.1 % at fast (review run T1 on commit
   0465afd). The third attempt raised y instead: shunt and copy
   10u/2u in place of 10u/1u, the follower bias 1.5 times (24u/2u), and I1's source widened in
   step so the thresholds stay at 29.8 and 8.9 uA (commit ed640fd on a local branch, not in main). The input
   resistance fell to 1.7 and 10.1 % at typ and 1.9 and 16.9 % at fast (input_loop, 0 and 85 C),
   and the trimmed drift at typ fell from -6.47 to +1.31 % (kept trigger, code 75) to -3.93 to
   +1.55 % (code 91); at fast it was -4.76 to +1.47 % (code 20). The worst point is now 1.08 V,
   where the decision stage slows: the delay sum grew from 4.49 to 6.41 ns at typ and its change
   over 1.08 to 1.32 V and 0 to 85 C from 1.24 to 1.55 ns (schmitt bench, typ), since the y node
   swings further at a lower gm. Code 64 at typ fell to 18.53 MHz, below the 19 MHz of osc_typ,
   and to 14.05 MHz at slow, and the supply current rose to 184.3 uA (osc bench, typ and slow).
   A met row would have been lost, so the cell was not kept. Runs: signoff sim trim at typ and
   fast, schmitt at typ, input_loop at typ and fast with --at temp=0,85, osc at typ and slow, on
   that commit; the kept trigger's trim at typ on commit 694339c (trim bench with the running-
   macro start). Of the three attempts, none held both the input resistance and the delay
   change; the supply share of the VDD-powered decision stage (about -3.1 % at 1.08 V) is now the
   larger part, and the next step is a decision stage whose delay does not follow VDD with an
   input stage of the kept speed.

Timing capacitor and duty
-------------------------

Duty of 57.8 % with a slow trigger
   While the trigger took 6 ns or more an edge, the top threshold was overshot further than the
   bottom one, and the charge phase ran long. Raising Ic to 60 uA restored 50 % but moved every
   ratio. Once the trigger was fixed, Ic, Id and I0 went back to the values of the duty condition
   Id = Ic - 2 I1 - I0, and the duty is 49 to 50 % at codes 0, 64 and 127.

Smaller timing capacitor not kept (third attempt on osc at slow)
   Code 64 at slow ran at 14.62 MHz, below the 15 MHz of the osc row, while code 0 at fast ran at
   19.46 MHz, just below the 20 MHz of range_low. Each MIM unit went from 18.9 to 18.5 um a side
   (C 4.2 % smaller), which moves every code up by the same share. Code 64 at slow then ran at
   15.14 MHz (osc met), but code 0 at fast rose to 20.21 MHz (range_low missed) and code 127 at slow
   reached only 19.73 MHz (range_high still missed), in ``signoff sim signoff/ilorel.toml osc
   --corner slow`` and ``codes --corner fast`` and ``--corner slow`` on commit 083b230 with the
   change. No size of C meets both rows: code 0 at fast moves 3.85 % for 4.2 % of C and code 64
   at slow 3.55 %, so the C that lifts code 64 at slow to 15.0 MHz (3.1 % smaller) lifts code 0 at
   fast to about 20.01 MHz, and its highest mismatch sample (19.48 MHz, range_low_mc) to about
   20.03 MHz, both past 20 MHz. The ratio of the two ends follows the trigger's delay sum, longer
   at slow. The 18.9 um units are kept; osc at slow waits for a trigger whose
   delay does not grow at slow.

Bias
----

Off current of 36 nA at the fast corner
   The long tail NMOS of the OTA leaked about 8 nA/um at ff and 85 C through the input device from
   the clamped pb. Fixed with a minimum-length tail switch stacked with the tail, since short NMOS
   leak least here; now 5 nA.

Start-up injector leak of 2.7 nA with EN low
   The narrow 0.15u/5u NMOS had a low threshold. Fixed with a short switch and a long limiter, both
   gated by EN.

Bias settling of 519 ns at slow
   The start-up injection was only 2.6 uA. Fixed by shortening the limiter from 12 um to 10 um.

Mismatch samples failing the operating point
   The loop bench opens the 0.3 kohm break resistor by setting its m to 1e-9, and the kit scales
   resistor mismatch with 1/sqrt(m), so 5 of 16 samples blew up. Fixed by switching off that
   resistor's mismatch before opening it.

Resistor units of rppd and rhigh
   Each unit of R is now rppd 1u x 53.9u in series with rhigh 3u x 2.12u, the unit that Rin
   matches. Before the change, rhigh was checked in plain ngspice with 10 uA forced at typical:
   the unit read 14.959 kohm at 27 C (13.918 kohm rppd and 1.041 kohm rhigh), +0.06 % at 0 C and
   +0.13 % at 85 C; rhigh moved -2178 ppm/K and rppd +187 ppm/K, so the coefficient is present.
   In .noise both make noise: rhigh 4.22 nV/rtHz at 100 kHz against 4.15 nV/rtHz of thermal noise
   (4.16 at 1 MHz), rppd 15.21 against 15.19. Iu fell from 10.053 to 10.027 uA (bias_dc, typ), and
   the bias loop's margin from 69.2 to 66.1 degrees at typ (bias_loop).

Ready output loaded the off state at the fast corner
   The first ready comparator had its PMOS mirror tied to VDD. With EN low its three vr units
   (2u/1u, gates at 0 V) leaked about 22 nA each at ff and 85 C from the mirror node, and the bias
   drew 149 nA off against 5 nA before (bias_dc, fast). A 0.5u/0.5u PMOS header, off with EN low,
   brought it to 15 nA; a smaller ready buffer gave 13.6 nA. The rest is the leakage of the two
   buffer inverters and the tail clamp.

Ready that chattered at the edge of regulation
   Two vr units against one VREF unit trip 23 mV below VREF at typical. On a supply sag to 0.7 V
   the bias sat within a few mV of that trip, so the trigger could be started and stopped many
   times. A second VREF unit, switched in while rdy is low, gives hysteresis: rdy rises once Iu
   is within about 2.3 % of VREF/R and falls below about 94 % (bias_dc: rise 348 ns after EN at
   102.7 % during the start-up overshoot, and a fall at 95.9 % and 0.754 V on a slow supply fall at
   typ; 461 ns, 94.9 % and 0.753 V at slow; 330 ns, 92.0 % and 0.701 V at fast, where the comparator
   loses headroom near 0.7 V).

Trim DAC
--------

The DAC steers 127 PMOS units of 0.3u/70u at 40 nA (sigma(dI/I) 0.23 % at typ, 0.24 % at slow)
between a true and a complement sum. Each sum sinks into a cascoded NMOS diode: the true sum is
mirrored to id_add (1.5 times, regulated cascode) and folded through a PMOS mirror to ic_add (half),
the complement sum is folded to i0_add. The unit gates sit on one line, driven by a class-AB loop:
a short reference at the unit current density (MREF) is compared with a share of a pb unit, and
the error current, mirrored 64 times, pulls the line down (MND) against a fixed pull-up. Far from its
level the pull-down carries about 100 uA, so no timed boost, comparator or latch is needed. With EN
low the line and the gated pb copy are held at VDD and every other node sits on a diode at zero
current, so no node floats and no nodeset is needed. Two units stand in each sum, so the outputs
are 20 nA x (code + 2), 60 nA x (code + 2) and 40 nA x (129 - code). The cell has 64 MOS devices and
two loops, the line loop (dac_line_loop) and the id_add regulator (dac_reg_loop).

Line loop blinded by the reference's drain charge
   The first reference was 15 units of 0.5u/60u. At EN the pull-down slewed the line at about
   3 V/us, and the gate-drain charge of the long reference (about 3 uA) hid its drain current,
   so the loop kept pulling until the line was at 0.06 V against a level of 0.52 V (scratch deck with
   the real bias cell, typ). The 1 uA pull-up then needed more than 2 us. The reference is now
   three 0.3u/8u fingers at the unit current density, whose drain charge is small.

Reference of 1 um fingers
   A 1u/8u reference gave a unit-to-reference ratio of 1.09 at slow and 1.15 at fast, which would
   move the DAC's gain with temperature. With 0.3u fingers, as in the units, the ratio stays between
   0.972 and 0.975 over the corners and from 0 to 85 C (single-device operating points).

Narrow error diode
   A 0.15u/1.2u error diode ran 0.4 uA (18 % of the target) instead of 0.1 uA, since its narrow
   width raised its threshold, and the DAC gain moved with it. It is now 0.5u/8u, 1/64 of MND.

Reference copy off the diode's drain voltage
   The copy MNM had its drain on the error node, 0.05 to 0.08 V below the reference diode's drain,
   and the sg13_lv NMOS changed its current by 0.5 to 0.9 % per 10 mV there, so the output currents
   were 28 % high at fast against 20 % at typ. The reference diode now has the current density of
   MND, so that both nodes sit at the same level at every corner.

Output conductance of the NMOS mirrors
   The sg13_lv NMOS moves its saturated current by 0.2 to 0.9 % per 10 mV of drain voltage even at
   10 to 20 um length (single devices at 1 and 8 uA), about ten times the PMOS figure. A plain
   cascode on id_add let the current move 1.3 to 2.5 % from 0.3 to 0.8 V. The id_add cascode is now
   regulated by a PMOS pair that holds the mirror drain at the true diode's drain (0.13 to 0.16 %,
   dac_dc at each corner). The PMOS outputs keep plain cascodes.

ic_add at the top of its range at slow
   At 1.08 V and 0.8 V on ic_add two PMOS devices share 0.28 V. A 2u/1u mirror sat in triode and
   the current moved 1.6 % over the range at slow. The mirror is now 9u/0.5u and its cascode
   9u/1u, with the cascode bias diode at 0.3u/9u, which gives 0.19 % at slow (scratch sweep).

Tails after a step to zero current
   With nothing in a sum the diodes discharged with a falling current, and 0.35 us after a step from
   code 127 to 0 the outputs were 0.26 % and 0.21 % of full scale from their final values (dac_settle,
   typ, first cut). Two units now stand in each sum, which offsets every output by two LSB; the
   offsets leave 160 nA of extra discharge current against the duty relation, which the trim and the
   timing capacitor cell absorb.

Sum diode cascodes in triode at low currents
   With vcn at 0.55 V the wide-swing cascodes of the sum diodes went into triode below about
   0.2 uA, and the folded outputs gained 17 % a step near their zero ends (ic_add at codes 0 to 2,
   i0_add at codes 125 to 127; dac_dc and operating points at typ). A shorter vcn diode (0.15u/10u)
   brought the end steps to 1.03 LSB at typ (dac_dc) and 1.01 at slow, but at 85 C they are still
   1.18 LSB, which the operating-point probe shows at typ and fast alike.

ic_add compliance at 1.08 V and 85 C
   At typ with 1.08 V, ic_add moved 0.34 % over 0.3 to 0.8 V at 0 C and 0.89 % at 85 C (dac_dc,
   typ, --at vdd=1.08), against 0.16 to 0.18 % at the three corners. The vcp diode works in moderate
   inversion and loses less gate voltage when hot than the output cascode in weak inversion, so at
   85 C the ic_add mirror is pushed towards triode at the top of the range. Not mended yet; a vcp
   generator at the cascode's own current density would track it.

Standing-current settling when hot
   At 85 C the outputs that carry only their two standing units settle more slowly: 1.0 % of eight
   LSB at code 0 one microsecond after EN, and 0.27 to 0.29 % of full scale 0.35 us after a step from
   code 127 to 0 (dac_settle, typ, --at temp=85; 1.02 % and 0.23 % at fast). At 0 C and at slow every
   figure is within its limit. Not mended yet.

Off current at fast
   With EN low and the bias running the DAC draws 113 nA at fast and 30 to 34 nA at typ and 85 C
   (dac_settle), against 3 nA at typ. About 60 nA of it is the off-state leakage of the 4 um line
   pull-down with the full supply across it, the rest that of the output cascodes. Not mended yet.

Output gains under mismatch
   In 16 mismatch samples at typ (dac_op) the outputs at code 64 moved by up to 14 % of full scale
   (ic_add), 10 % (id_add) and 13 % (i0_add). The steps do not move, since they rest on the units,
   but each output's gain scales its share of the frequency step and moves the range ends. The
   cause is the small weak-inversion NMOS mirrors of the sums (1 to 3 um2 at 0.5 um) and the
   reference copy MDD and MNM. Larger mirrors need standing current to keep their speed; not done yet.

Code 0 past 20 MHz at fast under mismatch
   With the complement sum diode and the i0 fold at 1u/0.5u fingers, one of 14 mismatch samples
   of the ends bench at fast put code 0 at 20.14 MHz (18.49 to 20.14 MHz, whole sign-off run,
   stopped before the last two samples), where the first DAC stayed within 18.55 to 19.48 MHz:
   at code 0 the DAC supplies about a quarter of I0, and those weak-inversion pairs set its gain.
   The four devices of the complement path (MDC, MNC, MDP0, MPI0) are now 2 um long at the same
   W/L, 16 times the area, and code 0 spreads from 18.81 to 19.82 MHz over the 16 samples
   (``signoff sim signoff/ilorel.toml ends --corner fast --samples 16``). Their larger gates slow
   the complement path at its standing current (code 127), where it carries 80 nA of the trigger's
   17.5 uA of I0.

Code 0 past 20 MHz at fast in a new draw of samples
   Seeds number the samples, and the kit draws each device's mismatch in netlist order, so the
   four devices of the bias cell's rail check gave every later device a new draw. With them, the
   ends bench at fast put code 0 at 18.87 to 20.13 MHz, with samples 3, 7 and 15 above 20 MHz
   (20.02, 20.13 and 20.01 MHz; ``signoff sim signoff/ilorel.toml ends --corner fast --samples
   16`` on commit a4790f2 with the ends bench from the running macro; the deck of commit a4790f2
   itself, from EN low, read samples 1 to 3 within 0.005 %, sample 3 at 20.02 MHz too). The nominal code 0 at fast is 19.43 MHz in this
   bench, 2.9 % below the limit, and the 16 samples spread with a standard deviation of about
   1.9 %, so a draw of 16 samples misses in more than half of the cases. Scratch runs of sample 7 and of
   seeds 1 to 7 with mismatch left in one block at a time (mm_ok=0 on every other device, code 0
   only) put most of the spread in the trigger (about 1.5 %: the shunt and its copy M3 and M6
   about 0.8 %, the current sources and the follower about 0.4 % each, Rin and the
   transimpedance stage less) and the DAC next (about 0.8 %, from its complement path), the
   timing capacitor cell 0.2 %, the bias cell and the output cell none. M3 and M6 at twice the
   width cut their share by a fifth and at twice the width and length by half, but moved code 0
   by -3.8 and -6.8 % through a slower input. The centre cannot move down: code 64 at typ
   (osc_typ, at least 19 MHz) runs only 0.6 % below code 0 at fast, and widening the span below
   code 64 raises the steps at the carries that step_mc measures (0.359 % now). The fix is a
   trigger with a shorter delay sum, which narrows the process spread between typ and fast, and
   larger copy and complement-path devices; until then the row holds or misses with the draw.

Wider trim span not kept (third attempt on range_high)
   Code 127 at slow must reach 20 MHz with room for mismatch (16 samples put it up to 0.54 MHz
   below nominal), so the span f(127)/f(0) at slow would have to grow from 1.46 to about 1.58,
   while the largest step is about 1.06 times the mean step of a span spread over 127 codes:
   ln(1.58)/127 gives 0.36 % and about 0.38 % at the largest step, against 0.4 %. The id_add and
   ic_add mirrors were made 1.15 times wider (MNID, MNIDC 6.9u; MNIC, MNICC 2.3u), which scales
   every Ic and Id step and leaves code 0 where it was (commit b9cd0e8 on a local branch, not in
   main). The codes bench gave code 127 at slow 19.52 MHz against 19.03 MHz (still below 20 MHz),
   code 0 at slow 13.00 MHz as before, and a largest step of 0.341 % at slow and 0.333 % at typ
   against 0.314 and 0.316 % (signoff sim codes at typ and slow on that commit). The carries bench
   with mismatch was not run; scaling its 16-sample largest step of 0.359 % by the same 1.05 gives
   about 0.38 %, so a span wide enough for 20.6 MHz at slow would pass 0.4 % under mismatch. With
   the DAC steering of the plan and the faster trigger, this is the third recorded attempt: the
   trim span cannot cover a 1.50 times spread of code 0 between slow and fast within the 0.4 %
   step, and the spread itself, mostly the trigger's longer delay sum at slow, is what must shrink.

Earlier design
~~~~~~~~~~~~~~

The entries below belong to the design that this one replaced: 100 nA units on a buffered line
with an enable boost, a boost comparator and latch, and five regulated output mirrors, 177 devices
in all. It drew about 41 uA, needed about 3 us after EN, had no stability bench for its regulators,
and left three nodes floating with EN low.

Wrong threshold on wide single fingers
   A single finger wider than 10 um got the wrong threshold from the kit's model. Every device is
   split into fingers of 10 um or less.

Output conductance of long NMOS
   Plain cascodes on the long-channel NMOS outputs missed 0.5 % over the output voltage range at
   0.2 V. Fixed with regulated cascodes.

Mirror inputs in triode at low codes
   The 127:1 range of the true and complement sums left the mirror inputs in triode at low codes,
   with 17 to 29 % error at fast and 85 C. Fixed with about 1.4 uA of standing current into each
   mirror input, removed again at the outputs.

Boost end sensed as a current
   Gate-drain charge of the long units during the boost (several uA) corrupted a current-sensed
   end of boost and added a right-half-plane zero. Fixed with a voltage comparator against a
   resistor-and-diode reference, with the line loop's crossover kept near 0.3 to 0.4 MHz.

Body effect in the reference diode
   Fixed by tying its well to its source.

Comparator sense node pumped by a long gate
   Fixed with a cascode and switch; that comparator was later replaced.

Slow-corner settling of 1.1 to 1.3 us
   Charge from the reference device on reconnection, and disturbance of pb, slowed settling. A
   stand-in unit now feeds the reference node during the boost, the reference device dumps into the
   true node and reconnects through a transmission gate, and gated branches keep their gates on pb
   and switch their drains. Settling at slow is 0.82 to 0.88 us.

NMOS pass switch at 0.55 V
   It failed at slow; replaced with a transmission gate.

Regulator amplifiers unstable with 16 um loads
   Fixed with short loads. The PMOS-side regulator could not swing low enough, so the PMOS
   outputs use plain wide-swing cascodes, made wider.

Cascode bias lines took about 2 us
   Fixed with more generator current and extra current during the boost.

PMOS mirror gates slow at code 8
   Fixed by pulling them low when off.

Loop break with the wrong sign
   A break at the OTA input left a path closed. The break moved to the reference device's gate.

Charge noise through a measuring source
   Output currents measured straight through a voltage source showed a few % of artefacts; the
   benches feed the outputs through series resistors.

Supply current over budget
   The DAC draws about 41 uA at typical against the 25 uA of the plan, about 11 uA of it in the
   output stages' standing currents and mirrors. The macro still meets its 200 uA row (see the
   results table); the DAC's own budget is not met.

Boost ended before the bias had settled
   In the macro, EN starts the bias and the DAC together. The boost sink (0.5u/1u, gate on bst)
   pulled the line down in 0.13 us at fast, while pb was still near 1.0 V (settled 0.875 V), so
   the end-level branch, an nb copy through the resistor units, carried a few % of its current and
   set the end level at 1.15 V instead of 0.70 V. The boost stopped with the line near 0.89 V, 0.2 V
   above its settled level, and the line amplifier (2 x 2.2 uA into some 40 pF) slewed the rest
   over 2 us: at fast and code 8 the line was still 10 mV high at 2.5 us and the period crept from
   54.3 ns to 55.4 ns (settle_err_pct 1.75 %). The DAC bench missed it because its bias comes from
   ideal sources. Fixed by sinking the boost through a 6u/1u mirror of a pb unit (on a 0.5u/1u
   diode, 39 to 44 uA) behind a short switch, so the boost runs at the pace of the bias current and
   the line reaches the end level after the bias has settled (done at 1.16 us instead of 0.63 us at
   fast with the real bias, EN at 0.5 us). The settle error is now 0.025 % (code 64) and 0.044 %
   (code 8) at fast. With ideal bias the boost is slower than before at fast and slow, and the DAC
   DC bench's first code, read 1.7 us after EN, is not quite settled there (i0_add first step 1.0046
   LSB at fast against 1.0037).

Long sink leaking into the line
   A first mirrored sink of 12u/1u with no switch leaked about 0.2 uA at fast and 85 C and moved
   the settled line by 2 mV, 2 % of every DAC current, since the line loop has little gain against
   a current into the line. The short switch, off after the boost, leaks 2.7 nA, less than the old
   sink's 5.5 nA.

Boost sink too strong
   A 12u/1u mirrored sink (about 85 uA) stays saturated down to the end level and ended the boost
   15 mV past the settled line at typical; the DAC DC bench's first code was then 0.04 % off
   (i0_add first step 1.019 LSB). Keeping the old 0.5u/1u sink in series with a 20u/1u mirror
   restored the old stop at every corner, but that deck stopped with 'timestep too small' at node
   vref in the osc bench at fast, so it was not kept.

Enable and output
-----------------

Run latch that could lock the macro off
   The first plan clocked both latches alike, open only while trip and CLK are low, and took the
   run latch's input from enl. If EN fell just before trip rose, the enable latch could catch the
   fall and the run latch miss it: the bias was then off while the trigger stayed in its charge
   phase, trip stayed high, and neither latch opened again, even with EN back high. This was found
   on paper, before simulation. The run latch is now open whenever enl is low, so run follows enl
   down and the trigger returns to rest.

Gate changed after trip had reached the NAND
   With the NAND fed by trip itself, an EN edge that the enable latch caught as trip rose would
   have changed enl after the NAND had started to switch, and CLK would have carried a pulse of a
   few hundred ps. Trip now reaches the NAND through four inverters (two of them 0.5 um long),
   so that the enable latch closes and settles first; CLK follows trip by 0.56 ns at typ, read in
   a scratch copy of the osc bench. EN edges within a fraction of a nanosecond of the trip edge
   have not been simulated. The clean clock bench (typ) gave no phase shorter than 21.98 ns with
   EN falling 2.8 to 53.0 ns after a rising CLK edge; the shortest phases come from the DAC's
   boost after each restart, not from EN. The two long inverters have since been lengthened (see Run settling
   after the trip edge), and the new delay from trip to CLK has not been measured.

CLK partway on a supply ramp below 0.45 V
   On a 1 us ramp with EN tied high, CLK rose to 135 mV at VDD = 0.39 V (clean_clock, typ). Below
   about 0.4 V no gate of the kit drives its output against the junction capacitance that couples
   each node to VDD, so every node of the output chain follows the ramp at 20 to 50 % of VDD. Above
   0.42 V the latches and the chain settle and CLK is within 0.1 mV of VSS. This is not mended:
   the clean clock rows are judged from VDD = 0.5 V, and the bench prints the level below it
   (floor_level_mv) apart.

Clock kept running through a sag to 0.7 V
   The first sag went from 1.2 to 0.7 V, and the bench took CLK as off below 0.8 V. At typical the
   bias still holds Iu within about 6 % down to 0.73 V, so the macro ran on and CLK was a valid
   high at 0.8 V (799.6 mV, clean_clock, typ). The sag now reaches 0.6 V, where the bias cannot hold
   VREF across R, and CLK is judged below 0.65 V, 50 ns after the rail passes that level.

Off windows that were never measured
   In the first clean clock bench, EN stayed low for 60 ns and the off level was read from 100 ns
   after each fall, so no window was read. EN now stays low for 150 ns and the level is read from
   50 ns after each fall, once the phase in progress has finished.

Enable events that all fell at the same phase
   Events spaced evenly, each 8.5 ns later than the one before, all fell 49.2 ns after a rising
   CLK edge (clean_clock, typ), since the restart after each event takes the same time. The gap
   from each restart to the next event now grows by 8.5 ns an event, and the eight events fall 2.8
   to 53.0 ns after a rising edge, over one 51.8 ns period at typ.

Phase that could not finish on a sag at the slow corner
   On a sag from 1.08 to 0.6 V at slow, the trigger began a charge phase near 0.7 V, the bias then
   dropped out, and the phase could not finish while the rail stayed low, so CLK stayed a valid
   high at the sagging rail: 661 mV with VDD below 0.65 V (clean_clock, slow). The enable latch is
   closed during a high phase by design, so rdy falling cannot end it. The outbuf now has a ready
   time-out: rt follows rdy up within 1 ns and down only after an RC delay (RT, about 130 kohm of
   rhigh, into CT, a 0.2 pF gate capacitor), and rt low opens the run latch, so run falls, the
   trigger returns to rest and CLK falls. The delay was 21 ns at fast on a 0.7 V rail (17 ns at
   1.32 V) and 51 ns at slow on a 0.8 V rail, in a scratch deck of the time-out alone with rdy
   stepped, so a phase cut by it has lasted more than a quarter period.

CLK partway just above 0.5 V at the slow corner
   At slow the output chain settled later on the ramp than at typical: CLK reached 157 mV at
   VDD = 0.54 V (clean_clock, slow), inside the window that the bench judges, and the bench
   counted it as a partial pulse. Below about 0.55 V at slow and 0 C the displacement currents of
   the 1 us ramp swamp the leakage of the chain, so each node sits at its capacitive share of the
   rail: n1 was at 0.28 V with VDD at 0.53 V, n2 at 0.24 V and CLK at 0.12 V. A 75 fF MIM capacitor
   from n1 to VSS (CN1) now holds n1 low, so n2 follows VDD and M10 holds CLK. In a scratch copy of
   the bench cut to the first 0.62 us (slow), CLK from VDD = 0.5 V peaked at 146 mV without it,
   22 mV with 37 fF and 0.1 mV with 75 fF.

Restart within a quarter period of a CLK fall
   A 20 ns enable-low pulse gave a low phase of 9.49 ns at 10.33 us (clean_clock, typ). CLK fell
   at 10.3235 us, the enable latch opened with EN low, and enl, run and rdy fell. EN rose again at
   10.3265 us, and since the bias had not dropped out, rdy was back 5 ns later, run rose at once,
   and the trigger, whose capacitor had just been reset, started a charge phase, so CLK rose at
   10.333 us. The run latch input dr is now quick to rise and slow to fall: its pull-down MK4 is
   0.15 um by 16 um and CK adds about 50 fF, so run rises 22 to 27 ns after enl and rdy are both
   high (scratch deck of the NAND alone, the three corners), and no restart follows a CLK fall
   by less than that. On a normal start the delay adds to the bias's 320 to 475 ns.

Run latch closing on a slow dr
   With dr itself slow to fall and fed straight to the run latch, the macro never started at fast
   after the ramp (27 CLK crossings in the whole clean clock bench, a scratch copy with this
   circuit). As dr passed about 0.66 V, run crossed the trigger's enable threshold, the trigger
   began a charge phase, and the run latch closed on x2 still near mid-rail, which then resolved
   high, so run fell and the trigger returned to rest; the cycle repeated every 22 to 24 ns. Two
   minimum inverters (MS1 to MS4) now square dr before the latch, so x2 has crossed fully before
   run rises. In a scratch copy of the bench cut to 1.4 us at fast, the fifth CLK rise came at
   1.19 us.

CLK pulse from the trigger going to rest on a sag
   At fast, rdy fell at 12.416 us during a discharge phase with the rail at 0.6 V, run fell at
   12.419 us, and as the trigger went to rest its output up pulsed high for about 1.5 ns. The
   pulse passed the NAND, which was gated by enl alone, and gave CLK a 1.08 ns pulse at 12.42 us
   (clean_clock, fast). The pulse comes from the trigger's reset while its bias collapses, and was
   not mended there. The CLK NAND now takes run as a third input, so the gate is closed before
   the pulse, which run itself starts, reaches it.

Run settling after the trip edge
   With the CLK NAND gated by run alone, EN falling at 8.1785 us, as up rose, gave CLK a 0.27 ns
   pulse (clean_clock, slow, a scratch copy of the bench with this circuit). The enable latch
   caught the fall, run followed 1.2 ns later through dr and the run latch, but upd reached the
   NAND 0.7 ns after up. The NAND now takes enl as well, which settles before upd arrives, and the
   two long inverters of the trip delay (MD3 to MD6) are 1.5 um long in place of 0.5 um, so that
   run has also settled after a race at the run latch.

Clock restarting as the rail came back from a sag
   At typical, CLK was high as the rail rose back through 0.65 V after the sag to 0.6 V (649 mV
   at 12.564 us, clean_clock, typ): rdy came back below 0.65 V and run followed at once. With the
   restart delay of dr in place, CLK stayed at 0.06 mV through the sag in the same bench, and the
   first CLK edge came 74 ns after the rail passed 0.65 V.

Ready comparator blind to the rail
   With the restart delay and the time-out but no check of the rail, a charge phase began at
   12.33 us at slow with the rail at 0.97 V, the trigger lost its bias and could not finish, and
   rdy fell only at 12.43 us with the rail at 0.6 V, because the bias still held vr within 37 mV
   of VREF. On the 0.6 V rail the time-out switch MT4 conducts little, and CLK was still high as
   the rail came back (649 mV, clean_clock, slow, a scratch copy of the bench with this circuit).
   The bias cell now has a rail check: MV1, with its gate at the midpoint of R, against an
   Iq/4 sink MV2, gives the node rail, and rdb = NAND(co, rail). With vr held at VREF it trips at
   0.71 V at fast, 0.80 V at typical and 0.86 V at slow (DC sweep of the pair with an ideal sink);
   in the clean clock bench rdy fell at 0.71 V at typical and 0.73 V at slow, lower because vr
   had already begun to drop. It adds about 0.6 uA.

CLK high on the 0.6 V rail at typical
   With the restart delay, the squaring of dr, the time-out and the rail check, the clean clock
   rows are met at slow and fast, but at typical CLK was still high at 12.474 us, on the flat
   0.6 V part of the sag, 76 ns after the rail passed 0.65 V (635.5 mV, clean_clock, typ). A
   scratch copy of the bench with more nodes saved gave the same figure and showed the cause. A
   charge phase began at 12.347 us with the rail at 0.96 V, vcap rose to 0.67 V and fell back as
   the bias dropped out, and rdy fell at 12.393 us with the rail at 0.68 V. The time-out then ran
   on the 0.6 V rail: rt fell slowly, since its switch MT4 is driven by rn at the rail, and gr
   rose only once rt was near 0.2 V, at 12.466 us, 73 ns after rdy. Run fell at 12.471 us and
   CLK at 12.476 us. Driving the time-out and the gate of gr alone on a fixed rail with rdy
   stepped low, gr's complement fell 46 ns after rdy at 0.7 V and 59 ns at 0.6 V at typical,
   against 23 and 26 ns at fast and 79 and 103 ns at slow. A time-out that is at least a quarter
   period at fast and ends a phase within about 50 ns on a 0.6 V rail at typical and slow is not
   found yet: the ratio of four between the corners leaves no RC that does both. A rail check at
   a higher level (the gate at the upper tap of R, 0.94 V at typical with vr at VREF) would start
   the time-out earlier but leaves only 80 mV at slow on a 1.08 V rail. Mended by a new time-out
   (see Ready time-out that shortens as the rail falls).

Time-out switch starved below its resistor's drop
   A first change kept the switch MT4 between rt and RT, widened it from 2 to 8 um and read rt
   through a skewed inverter. In a scratch deck of the outbuf alone (trip high, rdy stepped low
   on a fixed rail), run fell 52 ns after rdy at typical and 96 ns at slow on a 0.6 V rail,
   against 65 and 116 ns with the old time-out in the same deck. At slow, with rt still at
   0.54 V, the source of MT4 was at 0.17 V: the drop across RT took the switch into weak
   inversion, and the discharge, about 1 uA, was set by the switch and not by RT. The switch now
   has its source on a rail, so its gate sees the whole rail.

Time-out on rhigh shorter than a quarter period at fast
   With the switch below RT (rhigh, 130 kohm, 0.2 pF gate capacitor) the same deck gave run 31 ns
   after rdy at typical and 50 ns at slow on a 0.6 V rail, but 9.0 ns at fast on 1.32 V. rhigh
   moves by +24 % at slow and -24 % at fast and by -2170 ppm/K, so its RC alone differs by a
   factor of 2 between slow and fast. RT is now about 67 kohm of rppd (+-10 %, +188 ppm/K) into a
   0.5 pF gate capacitor; in the same arrangement that gave 13.1 ns at fast on 1.32 V and 34 ns at
   typical and 50 ns at slow on 0.6 V.

Time step collapse with rppd held at the rail
   That time-out (RT of rppd between rt and the switch, rt held at VDD while rdy was high) met the
   clean clock rows at typical (CLK off within 0.064 mV, shortest phase 21.26 ns) and slow (0.108
   mV, 28.98 ns), but the clean clock bench at fast and the start-up bench at typical stopped with
   'timestep too small' at node vref, at 10.808 us and 5.142 us (signoff sim, scratch build of
   this circuit), in the middle of a charge phase with rdy high and every node of the time-out
   still. The same start-up deck with RT as an ideal 67 kohm resistor ran to the end (39 cycles);
   with CT as a MIM capacitor in place of the gate capacitor it stopped at 1.302 us (both plain
   ngspice on the bench's deck); the circuit before the change ran to the end (39 cycles, signoff
   sim of a scratch copy of commit 083b230). The cause is not proven: the new RT was the only
   resistor of the kit whose two ends sat at the rail with no current through it, while the old
   rhigh sat at VSS. The time-out now charges rt up from VSS, so both ends of RT sit at VSS while
   rdy is high.

Ready time-out that shortens as the rail falls
   The time-out now holds rt at VSS while rdy is high (MT3, 2 um). Once rdy falls, a PMOS switch
   at VDD (MT4, 4 um, its gate on a buffered copy of rdy) charges CT (10 by 4 um gate capacitor,
   about 0.5 pF) through RT (rppd 0.5 by 130 um, about 67 kohm), and the inverter MU1/MU2 (a 2 um
   PMOS against a 0.3 by 0.5 um NMOS) gives rtd, the run latch gate's third input, which falls
   once rt has risen to about two thirds of a full rail. On a low rail the PMOS is the weaker of
   the two and the trip falls to a smaller share of the rail, and CT is smaller below the
   threshold, so the delay shortens as the rail falls. In the scratch deck of the outbuf alone,
   run fell 27.1, 24.2, 21.6, 19.3 and 18.8 ns after rdy at fast on 1.32, 1.1, 0.9, 0.7 and 0.6 V,
   21.8, 17.7 and 21.3 ns at typical on 1.2, 0.7 and 0.6 V, and 18.2, 24.3 and 40.4 ns at slow
   on 1.08, 0.7 and 0.6 V. Two other detectors were tried in that deck and not kept: a strong
   NMOS against a weak PMOS gave 6.9 ns at fast on 1.32 V, and a plain inverter gave 69 ns at
   slow on 0.6 V. No current flows at rest. A low pulse of rdy shorter than the time-out, 4 ns
   before the next fall, left the next time-out whole (27.1 ns at fast on 1.32 V, 19.3 ns on
   0.7 V), since MT3 empties CT within a few ns. In a scratch copy of the clean clock bench at
   typical with more nodes saved (same figures as the bench: 0.064 mV, 21.26 ns), rdy fell at
   12.393 us with the rail at 0.68 V as before, rtd fell 14.6 ns later, run 20.9 ns later, and CLK
   fell at 12.418 us, 20 ns after the rail passed 0.65 V, against 12.476 us before. The rows
   then held at the three corners (clean_clock, typ, slow and fast, commit 082d61e).

Trim point found no operating point with EN high
   With the latches, the ready comparator and the rhigh units in place, the trim bench at typ
   found no operating point at code 64 with EN high (gmin and source stepping failed, first at
   the internal node of the top rhigh unit of R), and fell back to starting from code 0. The
   point preset the capacitor at 0.3 V, below the lower threshold, so the trigger started in its
   charge phase with both latches closed and each latch's state left to the solver. The preset is
   now 0.8 V, above the upper threshold: the trigger starts in its discharge phase with the latches
   open, and the point at code 64 found its operating point by gmin stepping and read 19.3576 MHz,
   0.005 % from a 0.3 V preset in the same netlist (plain ngspice on the trim bench's deck, typ).
   At other codes and conditions the operating point with EN high still fails often (at typ, code
   75 at 1.08 V and 0 C and at 1.2 V and 0 C; at slow, codes 112 and 120), and each such point
   first runs the simulator's transient fallback to the end before the bench starts it again
   from another code: 470 to 930 s of CPU for one point against about 50 s for a plain start (CI
   run of this release). The trim bench is therefore given 100 minutes a corner.
   Fixed by starting each point from the operating point of the running macro
   (benches/running_start.spice): besides the capacitor at 0.8 V, the enable latch (enl, x1, q1b),
   the run latch (run, x2, q2) and the ready comparator (rdy, rdb) are preset to the levels they
   hold while the macro runs, and the template turns the transient fallback off
   (optran 1 1 1 0 10u 0), so an operating point that still fails costs about 5 s and is logged
   as an error before the bench tries the next start. Code 75 at 1.08 V and 0 C (typ) now finds
   its operating point by gmin stepping in 61 s of CPU and reads 19.32646 MHz, 0.0010 % from a
   start from code 0 and 0.0013 % from a start with EN low measured from 3 us (337 s of CPU);
   where the plain start converged before, the preset start reads the same to ten digits (code 64
   at typ, 19.350025 MHz). Both in plain ngspice on the trim bench's deck, schematic, typ.
   The whole trim bench then ran every point of typ, slow and fast from a plain start, 15 points a
   corner at 60 to 65 s of CPU a point on average (signoff sim of the trim bench, schematic).
   Its limit went back from 100 to 45 minutes a corner, about 2.6 times a corner's wall time.

Preset start reads high for its first periods
   From the running preset at fast (1.2 V, 27 C, code 0, 0.1 ns step), four periods from the
   fifth rising edge read 19.4672 MHz, from the ninth 19.4646 MHz and from the thirteenth on
   19.4634 to 19.4638 MHz, the value that a start from EN low reads from 1.8 us on (19.4640 MHz
   from 1.55 us, where the ends bench measures). The preset holds the trigger still at the
   operating point, and the bias and DAC lines then settle to the running average within about
   0.5 us. The carries bench therefore measures its first code from the ninth rising edge. The
   trim bench measures rising edges 5 to 10, so its points may read about 0.01 % high at every
   condition alike; not changed, and not measured at the other corners.

Operating point at code 127 under mismatch at fast
   An ends bench that ran code 0 and then code 127 each from the running preset (alterparam and
   reset between them) found every operating point on the 16 samples at slow and read within
   0.006 % of the old deck, but at fast the operating point of code 127 failed on samples 6 and
   8 of the first 9, with the transient fallback off (signoff sim of the ends bench, schematic).
   Not kept: the ends bench still starts from EN low. Not traced yet.

Slower simulation
   The latches and the ready comparator add about 70 devices, and 1.5 us of the osc bench at typ
   took 160 s of one core against 112 s before (same number of time points, about 18,000), in a
   scratch copy of the bench.
   The restart delay, the ready time-out, the CLK gate's third input, the ramp hold and the
   squaring of dr add 16 devices to the outbuf, and the rail check adds 4 to the bias cell. The
   new ready time-out adds 4 more (the buffer of rdy and the detector).

Drift shares
------------

The shares below are measured without changing the circuit, by ``make shares`` (scripts/
drift_shares.py through ``signoff sim review/crossings.toml shares``). At each corner the bench
trims at 1.2 V and 27 C as the trim bench does, then runs the trimmed code at the two worst points
of the drift grid. A temperature share heats one group of devices alone by the point's
temperature less 27 C (trise on the kit's MOS and resistors, at 1.2 V and 27 C); the groups are the
resistors, the bias cell with every device whose gate is on pb or nb (both halves of every mirror),
and the rest of each cell. A supply share puts one block alone on the point's supply, with pb moved
with it so that its mirrors keep their currents. The MIM capacitors have no temperature input and
are left out (3.6 ppm/K, about 0.02 % at 85 C). Figures are % of the trimmed frequency.

Before the revision (first build: follower trigger, rppd resistors, first DAC), commit 2a0848c,
``signoff sim review/crossings.toml shares --corner typ`` and ``--corner fast``:

.. list-table::
   :header-rows: 1

   * - Share
     - typ, 85 C, 1.08 V
     - typ, 0 C, 1.32 V
     - fast, 85 C, 1.08 V
     - fast, 0 C, 1.32 V
   * - trigger, temperature
     - -4.61
     - +0.21
     - -8.17
     - +1.21
   * - trigger, supply
     - -2.48
     - +0.98
     - -1.01
     - +0.55
   * - resistors, temperature
     - -1.00
     - +0.39
     - -0.98
     - +0.38
   * - bias and mirrors, temperature
     - +0.34
     - -0.17
     - +0.32
     - -0.15
   * - DAC, temperature and supply
     - -0.11, -0.46
     - +0.04, +0.16
     - -0.09, -0.30
     - +0.05, +0.04
   * - timing capacitor cell, temperature and supply
     - +0.01, -0.06
     - -0.02, +0.02
     - -0.06, -0.29
     - +0.02, +0.18
   * - bias cell and output buffer, supply
     - -0.01, 0.00
     - +0.01, 0.00
     - -0.03, 0.00
     - +0.04, 0.00
   * - sum of shares
     - -8.36
     - +1.62
     - -10.60
     - +2.32
   * - simulated drift at the point
     - -6.97
     - +1.91
     - -9.95
     - +2.52

The trigger carries most of the drift: hot, through the follower's input resistance and delay,
and at a low supply, through the VDD-powered decision stage. The shares overlap, so their sum
is larger than the simulated drift when hot.

After the revision (rhigh in the resistors, lean DAC, running-macro trim start; the follower
trigger is still the one of the first build), commit b5ed558, ``make shares`` (Drift shares,
case D1, which holds every figure below to four digits). Each corner is trimmed at its own
process, 1.2 V and 27 C, so the code differs by corner:

.. list-table::
   :header-rows: 1

   * - Share
     - typ, 85 C, 1.08 V
     - typ, 0 C, 1.32 V
     - slow, 85 C, 1.08 V
     - slow, 0 C, 1.32 V
     - fast, 85 C, 1.08 V
     - fast, 0 C, 1.32 V
   * - trimmed code
     - 75
     - 75
     - 127
     - 127
     - 9
     - 9
   * - trigger, temperature
     - -4.71
     - +0.23
     - -0.84
     - -0.43
     - -8.38
     - +1.31
   * - trigger, supply
     - -2.56
     - +1.05
     - -6.38
     - +2.31
     - -1.04
     - +0.52
   * - resistors, temperature
     - -0.13
     - -0.05
     - -0.01
     - -0.10
     - -0.27
     - +0.02
   * - bias and mirrors, temperature
     - +0.53
     - -0.24
     - -2.50
     - +0.84
     - +4.25
     - -1.48
   * - DAC, temperature
     - -0.71
     - +0.10
     - +2.70
     - -1.01
     - -4.32
     - +1.38
   * - DAC, supply
     - -0.12
     - +0.16
     - -0.35
     - +0.36
     - -0.01
     - -0.11
   * - timing capacitor cell, temperature
     - +0.08
     - -0.05
     - +0.15
     - -0.07
     - -0.01
     - 0.00
   * - timing capacitor cell, supply
     - -0.14
     - +0.05
     - +0.01
     - -0.05
     - -0.41
     - +0.28
   * - bias cell, supply
     - 0.00
     - 0.00
     - +0.01
     - 0.00
     - -0.03
     - +0.02
   * - output buffer, temperature
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - output buffer, supply
     - -0.02
     - +0.01
     - -0.03
     - +0.01
     - -0.03
     - +0.02
   * - sum of shares
     - -7.78
     - +1.28
     - -7.24
     - +1.87
     - -10.24
     - +1.96
   * - simulated drift at the point
     - -6.47
     - +1.30
     - -4.46
     - +2.27
     - -9.74
     - +2.03

Against the first build, the resistors' share hot fell from -1.00 % to -0.13 % at typ (the rhigh
mix) and the trigger's shares are unchanged, so they alone still exceed the 2 % limit at every
corner: at typ and fast through its temperature share hot, at slow through its supply share at
1.08 V. At slow and fast the DAC's and the mirrors' temperature shares are large and of opposite
sign (at fast +4.25 and -4.32 % at code 9); where that comes from is not traced yet. These two
points are the worst of the first build's grid; the trim bench's own worst figures at slow and
fast (signoff/pending, drift) come from its whole grid and may fall at other points.

Whole circuit
-------------

DAC operating point does not converge at some codes
   With the first DAC's boost latch and regulated outputs, a DC operating point of the macro with
   EN high converged at codes 0 to 8, 64, 96 and 112 but not at 15, 120, 126 or 127, and not the
   same way at every corner. The range benches therefore start every run from EN low and step the
   code with real edges. With the lean DAC and the run latch they wait 1.5 us after EN (the bias is
   ready after 0.33 to 0.46 us, bias_dc, and the DAC settles within about 1 us of run, dac_settle),
   in place of 3 us.

Timestep failure with decoded trim bits
   Trim bits decoded from one code voltage with floor() in behavioural sources stepped without a
   breakpoint, and a 0.2 ns maximum step failed with "timestep too small". The benches now drive
   each bit from its own piecewise-linear source with 0.1 ns edges and keep a 0.1 ns maximum step.

Range short at the slow corner
   With every current scaled by VREF/R, the slow corner (wcs resistor and capacitor, ss devices)
   runs about 1.56 times slower than the fast corner at the same code, against 1.49 from R and C
   alone, because the trigger delay is longer at slow. The trim span at slow is about 1.46. Code
   127 at slow reaches about 18.1 MHz (a single run of the ends bench), not 20 MHz. Scaling the
   DAC up would take the largest step past 0.4 %; the fix is a shorter, corner-independent trigger
   delay.

Off-state operating point singular in some mismatch samples
   With EN low, two of 16 mismatch samples of the ends bench at slow stopped at the operating point
   with a singular matrix at internal rppd nodes of the DAC. The simulator option rshunt=1e12
   cured those samples but made the osc bench at fast stop with "timestep too small" at 2.6 us; a
   10 pF reference filter or the trapezoidal method cured that in turn. The option is not used, and
   the two samples stay unmeasured under the range_high_mc row, which misses in every sample that
   runs. The DAC's nodes that float with EN low are the place to mend it.

Extracted trigger and the range at fast
   With both drawn cells extracted in the macro's runs (commit f1a40df), code 64 at typ ran at
   19.79 MHz (osc) and code 0 at fast at 20.11 MHz (codes, range_low missed), and the ends bench at
   fast put code 0 at 20.20 to 21.03 MHz in the ten samples that ran, every one above 20 MHz; sample
   9 found no operating point from the running macro's preset. The extracted trigger is faster than
   its schematic (delay sum 4.13 against 4.44 ns at typ) and its wiring moves its thresholds (IH2L
   9.38 against 9.01 uA, schmitt bench, typ): code 0 at fast over code 64 at typ went from 1.006
   on the schematic to 1.016, and the mismatch samples of code 0 at fast lay 0.4 to 4.6 % above
   their nominal against -2.9 to +3.6 % on the schematic. An earlier drawing of the trigger
   (commit e3b2b76, no track of b beside cmp) gave 19.04 MHz at typ and 19.35 MHz at fast, the same
   ratio, and its samples 19.31 to 20.15 MHz (nine samples). Folds of the DAC 1.08 times stronger
   (below) and a timing capacitor 3.2 % larger (19.2 um units) would put code 64 at typ near
   19.1 MHz, but sample 3 at fast still ran at 20.06 MHz (ends bench, the first three samples).
   Every run here is ``signoff sim signoff/ilorel.toml BENCH --corner CORNER`` with the layout
   keys. The extractions are therefore not simulated in signoff/ilorel.toml yet; the trigger's
   process spread and its mismatch spread, both larger once drawn, are what must shrink.

Trim span widened about code 64
   The ends bench at fast put code 0 of three of 16 schematic samples above 20 MHz (Trim DAC, Code
   0 past 20 MHz at fast in a new draw of samples). The DAC's three folds (MNID and MNIDC, MNIC and
   MNICC, MNC and MNCC) now run 1.08 times the plain ratios, so every code's DAC share is 1.08
   times larger: with both cells extracted, code 0 at typ fell from 16.26 to 15.86 MHz, code 127 rose
   from 23.96 to 24.22 MHz, code 64 moved from 19.79 to 19.64 MHz, and the largest step grew from
   0.310 to 0.336 % at typ and to 0.346 % at fast (codes and osc benches, typ and fast, on commit
   f1a40df with the change). Code 0 at fast thus moves 2.5 % and code 64 at typ 0.8 %, at the cost
   of 8 % larger steps.

Code 0 past 20 MHz at fast under mismatch with the drawn cells
   The ends bench at fast on the extracted trigger and timing capacitor (``signoff sim
   signoff/ilorel_drawn.toml ends --corner fast --samples 16``, commit 3f78a2e) put code 0 at
   18.79 to 20.58 MHz, five of 16 samples above 20 MHz; without mismatch it ran at 19.61 MHz.
   The macro's own configuration simulated the schematics of both cells, where the same row held.
   Two causes were measured with scratch decks made from that run (no mismatch, ends bench, code 0
   at fast and code 127 at slow, 1.2 V and 27 C, timing capacitor extracted in every case):

   - The drawn trigger runs faster at fast than at slow. Code 0 at fast and code 127 at slow were
     19.61 and 19.33 MHz with the trigger extracted, 18.84 and 19.17 MHz with its schematic, and
     19.06 and 19.49 MHz with its extracted devices but no wiring capacitance. Turning the 2.7 fF
     between b and cmp into two capacitors to ground gave 18.56 and 18.48 MHz, so that coupling
     alone speeds both corners by about 5 %, while the wiring to ground slows slow more than fast.
   - The mismatch spread (sigma 0.42 MHz, 2.1 %) is mostly the shunt and its copy. Raising one
     device group's threshold by 2 mV through a source in its gate moved code 0 at fast by 0.70 %
     a mV for the shunt M3 and 0.75 % for the copy M6 (1.23 mV of sigma each, so 0.87 and 0.92 %),
     0.50 % for each of the DAC's complement diode MDC and its i0 fold MNC (0.35 and 0.47 %), 0.16 %
     for the bias cell's nb diode M7 (0.30 %), 0.81 % for the trigger's I0 source M10 (0.24 %), and
     less than 0.2 % of sigma for each of M2, M5, the pb and nb copies in the timing capacitor and
     the DAC's PMOS folds.

   Three attempts, none kept (the first two on the same scratch decks with the schematic trigger):

   - I0 switched into x by NMOS switches instead of into cmp, so that the window is Rin I0 with no
     copy ratio and no input resistance in it (eight more pb units on cmp to keep the window's
     place): code 127 at slow fell to 18.81 MHz (from 19.17) and code 0 at fast rose to 19.05 MHz,
     since the input resistance that grows at fast had been widening the window there. With seven
     or nine units instead, the copy's threshold still moved code 0 at fast by 0.7 % or code 127
     at slow by 0.5 % a mV, because the ramp's slope depends on where the window lies.
   - A longer shunt and copy (10u/2u, or 20u/2u): code 127 at slow fell 5.3 and 7.7 %, since the
     longer shunt's Vgs leaves it less room at x.

   - Third attempt: the shunt and the copy at 40u/1u (eight fingers each). With the schematic
     trigger this lowered code 0 at fast by 7.0 % and code 127 at slow by 4.1 % (17.52 and 18.39
     MHz), so the corners moved 3 % closer, and the copy's share of the sigma fell to 0.69 % a
     device (2.24 % for 2 mV at 0.62 mV of sigma). The timing capacitor's units went from 18.9u to
     18.4u (2.14 to 2.03 pF) to bring code 127 at slow and code 64 at typ back, and the DAC's MDC
     and MNC to four times their gate area at the same ratio (4u/4u fingers), which moved code 0
     at fast by 0.16 % and code 127 at slow by less than 0.1 %. With both cells redrawn and
     extracted, the ends bench at fast read 18.23 to 19.76 MHz (``signoff run
     signoff/ilorel_drawn.toml``, commit faf41d7), and on the schematics code 0 at fast went from
     19.13 to 18.64 MHz, code 127 at slow from 19.38 to 19.42 MHz, step_mc to 0.290 to 0.381 % and
     trim_error at slow from -3.10 to -2.88 %. But in the in-session CI run on commit faf41d7 the
     duty at fast fell to 44.79 and 44.73 % (codes 64 and 8; at least 45 %, 48.24 to 48.57 %
     before), and the drift at typ went from -6.35 to +1.31 % to -7.90 to +3.49 % (at fast it
     improved from -9.65 to -5.55 %). A met row was lost, so the attempt was not kept; the circuit
     is that of commit 3f78a2e, and range_low_mc on the drawn cells stands in signoff/pending.

Benches
-------

Clean clock and start-up settle benches stopped at fast with a loose tolerance
   Both benches set reltol to 1e-3 for themselves. In the CI run on commit bbe9a04, the clean
   clock bench at fast stopped with "timestep too small" at 10.14 us and the start-up settle
   bench at fast at 2.61 us, both with vref named. In signoff sim runs of one bench at fast, the
   start-up settle bench stopped with the rppd ready time-out with or without the DAC's 1.08 folds
   and ran with the earlier time-out, while the clean clock bench stopped with the 1.08 folds
   under either time-out and ran without them: no one block was the cause. With the
   configuration's reltol of 1e-4 both ran to the end on the circuit of commit bbe9a04 (clean
   clock at fast 19.03 ns, 0.060 mV, no partial pulse; start-up settle at fast 0.0031 %), so the
   benches no longer loosen the tolerance.

Range benches from the running macro's operating point, first try
   The ends and carries benches were moved to start from the operating point of the running macro
   (benches/running_start.spice, no transient fallback), which cut about a third of each run.
   Each then lost a sample to that operating point: the ends bench at fast with both drawn cells
   extracted (sample 9, commit f1a40df), and the carries bench at typ with the DAC's folds at 1.08
   times (sample 3, no operating point after gmin and source stepping). Both went back to a start
   from EN low, whose operating point every sample has found, and kept the waits of the codes
   bench.

CI past its 7,200 s limit
   The CI run of the submitted tree on commit 506a34d did not finish within the 7,200 s that CI
   allows; in-session runs of the same circuit and benches took 7,695 and 8,699 s, about 900
   core-minutes, twice what the same benches took on commit bbe9a04, so the machine had become
   slower. The mismatch benches carried most of it: 32 runs of the ends bench at 3.2 us each, 16
   more on the drawn cells, and 16 runs of the carries bench at 6.8 us. Wider time-step limits were
   tried on single decks and not kept: a 1 ns limit stopped the ends deck at slow with "timestep
   too small" at vref during the bias start-up, and a 0.2 ns limit took 24 % fewer time points but
   no less time. Fixed in the benches, with the circuit unchanged:

   - The ends bench (scripts/ends_bench.py, a command bench) runs only the end that its corner
     judges: code 0 at fast and code 127 at slow. Each run starts from the running macro's
     operating point with its code applied and is measured over rising edges 13 to 17, 1.1 us in
     all; where that operating point fails, it starts again from EN low as the old deck did,
     reaching code 127 from code 0 at 2.0 us. Code 127 applied from the start and measured 1.55 us
     after EN low was tried as the fallback and read 0.3 % above its settled value at slow
     (19.2514 against 19.1876 MHz on sample 1), so it is not used.
   - The carries bench (scripts/carries_bench.py) starts the same way at code 15, measured over
     rising edges 13 to 17, and keeps the codes bench's waits after each step; it falls back to
     the old start from EN low.

   On the 16 samples at fast, at slow and on the drawn cells at fast (``signoff sim`` of the ends
   bench on each, schematic and drawn configurations), every sample read within 0.003 % of the CI
   run on commit 74d3863 at fast and on the drawn cells, and 0.003 to 0.009 % higher at slow,
   where the old deck measured code 127 only 0.75 us after its jump from code 0. Sample 7 at slow
   found no operating point from the running preset and ran from EN low, reading as the old deck.
   A run took 98 to 127 s of CPU from the preset (261 s for sample 7), against 271 s for the old
   deck on sample 1 at slow, each beside other runs on the same machine. The CI run on commit
   f59ad6b then exited 0 in 5,254 s on 8 cores, about 590 core-minutes (ends 57 against 182,
   the drawn cells' ends 38 against 138, carries 146 against 205 in the CI run on commit
   74d3863), with every other figure as before; sample 7 at slow again ran from EN low.

Osc bench at fast stopped with "timestep too small"
   The second enable transient (code 8) at the fast corner stopped at 3.9 us, with the reference
   node named as the trouble. The benches drove VREF from 10 kohm with 1 pF, so every switching
   edge kicked the reference through the bias OTA's input capacitance. The reference is now
   decoupled with 10 pF at the pin in every bench, which the port table asks of the user, and the
   osc bench runs to the end at fast. One mismatch sample of the ends bench at fast then stopped
   the same way at 2.26 us. Both decks ran to the end with a tighter truncation-error
   tolerance (trtol 1 in place of 7), which shortens the time steps and costs about 20 % more
   time; the frequencies moved by 0.07 %. Tighter absolute tolerances (abstol 1e-13 A,
   vntol 0.1 uV) also cured both decks, but then the codes bench at slow and a mismatch sample
   of the ends bench found no operating point with EN low. itl4=100 did not help.

Input loop margin of 433 degrees
   At slow and 85 C the input_loop bench printed a phase margin of 433 degrees. The sweep began
   at 100 kHz, above the loop's dominant pole, so the unwrapped phase had no reference, and there
   the return ratio's phase at low frequency is 180 degrees, which is positive feedback rather
   than a margin. The sweep now starts at 1 Hz, the phase is taken modulo whole turns from its
   1 Hz value, and the bench prints a margin only when that value is near zero, as the other loop
   benches do. The slow corner at 85 C is a crossing outside the rows and is recorded in the
   design review runs.

Off-state operating point after the paced boost
   The paced boost sink left three nodes (bk, bg, bkp) between devices that are all off once the
   boost ends or while EN is low. The codes bench at slow then found no operating point with EN
   low, and one of 16 mismatch samples at slow still does not. The benches that start the whole
   macro (fixture and trim point) gave nodesets of 0 V for those nodes. The lean DAC has no such
   node (every node is driven or sits on a diode with EN low), and the nodesets are gone.

Osc bench wrote a file instead of comparing
   ``let running = tfb > tfa`` in the osc bench took ``>`` as an output redirection, so running
   became tfb and a file named tfa was written in the run folder. The flag was true whenever a
   last edge was found, which is also what the comparison meant, so no figure was wrong. The bench
   now compares with ``gt``, and no ``let`` in the benches uses ``<`` or ``>``.

Trim points from another code measured too early
   A trim point that found no operating point at its own code started from another code and was
   measured from its fifth rising edge, 0.2 to 0.5 us after the code step, while the codes bench
   waits 0.35 to 0.75 us after a step. Such a point is now measured over five periods from 0.75 us
   after the step, and the trim bench prints which start every point used.

Timing capacitor layout
-----------------------

Figures in this section are from ``signoff run signoff/ilorel_tcap.toml`` (DRC with the kit's
KLayout deck, LVS and extraction by Magic) on layouts that ``scripts/draw_core.py`` drew, before
the first commit of the cell unless a commit is named.

Tie rings with no contact on the side that the wires cross
   The first draw left the tie rings' top sides, which every device's Metal1 line crosses on its
   way to the channel, as diffusion and implant only. The kit's deck flagged LU.d and LU.d1 (tie
   Activ more than 6 um from a contact) on both rings. The ring function now puts a contact under
   a small Metal1 island between the crossing lines, wherever one fits 0.2 um from each line.

Ring contacts doubled at the corners
   The same draw ran the bottom side's contact row over the corners, where the side rows already
   had contacts, and the deck found four Cnt.b errors (contacts closer than 0.18 um). The bottom
   and top rows now run only between the side rows.

Buses across the whole cell
   With every Metal2 bus 0.34 um wide at 0.28 um spacing running the full 100 um width, the
   extraction gave 309 fF of wiring, and vcap alone coupled 17 fF to idd. Each bus now runs only
   over the lines it joins (and to the left edge for a port), at 0.56 um spacing: 137 fF, then
   130 fF in the two-row plan below (commit d4d7180).

Half of the cell empty beside the capacitor array
   In one row, the 48 um charge source M1 set the cell's width to 103 um, and the 40 um capacitor
   array left the area above it empty: 6741 um2 (commit 93b9424). M1 and its dummies now sit in
   their own mirrored row above the channel, its lines coming down to the top buses (VDD, ic_add,
   pb), and the row slides along x to the first place where none of its lines meets a line of
   the lower row: 4472 um2 (commit d4d7180), DRC clean, LVS matched.

Wiring at vcap three times the estimate
   The schematic carried 10 fF at vcap, 4 fF at ic_add and 3 fF at id_add as estimated wire
   loads. The extracted cell (commit d4d7180) has 31, 23 and 8.6 fF there; at vcap, 17 fF of it is
   to VSS, from the TopMetal1 sheet over the bottom plate between the MIM units and from the tab
   and the Metal3 line down to the vcap bus. The tcap_c bench reads 2.2307 pF at typ on the
   extracted cell against 2.1966 pF on the schematic without wire loads. In the osc bench at typ
   (signoff sim, commit d4d7180) code 64 runs at 19.188 MHz with the extracted cell, 19.434 MHz
   on the schematic without wire loads, and 19.35 MHz was recorded with the estimates, so the
   drawn cell costs 0.8 % against the estimate and leaves osc_typ 1 % above its 19 MHz floor.
   Not changed yet: separate TopMetal1 plates joined at the array's centre would take most of the
   sheet's share, but need the MIM units 1.64 um apart (TM1.b) over one Metal5 sheet.

Schmitt trigger layout
----------------------

The Schmitt trigger is drawn by scripts/draw_core.py (``make layout``), the script that draws
the timing capacitor cell, from the kit's PCells; its own configuration,
signoff/ilorel_schmitt.toml, holds the trigger's delay sum at the oscillator's slope
(benches/schmitt_delay.sp, the cell alone) to at most 12.5 ns. Figures below
are from ``signoff sim signoff/ilorel_schmitt.toml schmitt_delay`` at the named corner, on the
schematic without wire loads (``--schematic``) or on the extracted cell of the named layout.
Schematic: 4.316 ns at typ, 8.306 ns at slow, 4.387 ns at fast.

Drawn trigger slower than its schematic
   The first layout (a scratch draft, not committed) gave each net a Metal3 track across the
   whole cell (0.6 um pitch, 21 tracks) and put each device's pin wires 0.45 um apart. Its
   extraction carried 207.6 fF of wiring, 35 fF of it on cmp, and the delay sum rose to 5.987 ns
   at typ and 12.028 ns at slow. A second draft (0.8 um pitch, an empty track beside cmp, a, x
   and y, pins 0.9 um apart) read 5.527 and 11.319 ns. Scratch runs at typ on its extraction
   with only some of its wiring capacitors kept read 4.087 ns with none, 3.833 ns with those of
   cmp alone (its coupling to a and c speeds the decision), 4.963 ns with those of x and y, and
   4.814 ns with those of the logic nets (a, b, c, up, dn, af, bf, EN); at slow on the first
   committed layout (e3b2b76), 7.444 ns with none and 9.759 ns with the logic's alone. So the
   logic nodes, driven by
   0.13 um inverters, and the input loop's nodes carry the loss, mostly through the pin wires
   that cross the channel. Fixed by placing the logic NMOS under the logic PMOS in signal order
   and the analog NMOS under the array's centre, where the y and cmp units are, letting a logic
   net and an analog net share a track where their spans do not meet (12 tracks at 0.7 um),
   keeping a device's pin wires 0.9 um apart, lining each row's gate bars up next to the
   channel, and joining the supply rings on Metal1 instead of tracks. Commit e3b2b76 read
   4.565, 10.457 and 4.209 ns (typ, slow, fast; 188.9 fF of wiring), commit 69c0e58 4.011,
   9.435 and 3.597 ns (180.0 fF). The slow corner is still 1.13 ns above the schematic. The
   array's units each have their own drain (1.36 pm2), where the schematic's four-finger sources
   share theirs, so cmp and y also carry more junction than the schematic.

Quiet tracks between the logic nets not kept
   Tracks of EN, VDD, af and bf between those of a, b and c cut b from 13.1 to 11.1 fF but
   raised the delay sum at slow from 9.435 to 9.871 ns (scratch layout): b moves with cmp, and
   its coupling to cmp on the next track had been speeding the decision. The tracks stay in the
   order of commit 69c0e58.

End dummies counted by LVS
   The array's end dummies first had their gate on the pb line and drain and source on VDD.
   LVS counted them as one more PMOS (14 against 13, parallel devices merged). Their gates are
   now tied to VDD as well.

First DRC run
   Units of the pb array at 3.3 um pitch left their pSD 0.26 um apart (pSD.b, 0.31 um); via pads
   of 0.29 um square are under the minimum area of Metal2 to Metal4 (0.144 um2) where no wire
   joins them; and the tap PCells of a ring, abutted at its corners, put contacts 0.18 um apart
   or less (Cnt.b). Fixed with a 3.4 um pitch, 0.29 x 0.5 um pads on the metals inside a via
   stack, tracks at least 1 um long, and ring sides 0.4 um off the top and bottom pieces,
   bridged on Metal1.

Cell bench with a weak pb
   The trigger's own bench first made pb with one 4u/2u diode at 2.5 uA: td_dn read 4.45 ns at
   typ on the schematic, against 2.25 ns in the macro's schmitt bench. With a diode of 16 units
   at 40 uA it reads 2.09 ns (delay sum 4.316 against 4.484 ns with the estimated wire loads in
   the macro's bench). The bias cell holds pb with its loop; the stiff diode stands in for that.
   The cause in the weak diode's case (the array's gate charge kicking pb at each edge) was not
   traced further.

Lower threshold and frequency moved by the wiring
   In the macro's schmitt bench at typ, the schematic without wire loads reads IH2L 9.013 uA and
   a delay sum of 4.441 ns; the extracted trigger of commit e3b2b76 8.984 uA and 4.731 ns, and
   that of commit 69c0e58 9.384 uA and 4.132 ns. Code 64 at typ (osc bench) runs at 19.373 MHz
   on that schematic (19.35 MHz with the estimated wire loads), 19.209 MHz with e3b2b76's
   extraction and 19.961 MHz with 69c0e58's, still within the 19 to 21 MHz of osc_typ; at slow
   69c0e58's reads 14.287 MHz, against 14.62 MHz for the schematic with estimated loads. The
   devices of the two extractions are the same (only the dummies' source areas differ), so the
   shift comes from the wiring capacitance and its coupling; the cell bench shows it too (vlb
   0.3540 V for e3b2b76 and 0.3605 V for 69c0e58 against 0.3545 V on the schematic, typ). The
   path was not traced. Coupling between the logic and cmp moves the trigger's thresholds, so
   the frequency rests in part on the drawn wiring and is to be read on the extraction.
