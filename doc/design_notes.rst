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

Timing capacitor and duty
-------------------------

Duty of 57.8 % with a slow trigger
   While the trigger took 6 ns or more an edge, the top threshold was overshot further than the
   bottom one, and the charge phase ran long. Raising Ic to 60 uA restored 50 % but moved every
   ratio. Once the trigger was fixed, Ic, Id and I0 went back to the values of the duty condition
   Id = Ic - 2 I1 - I0, and the duty is 49 to 50 % at codes 0, 64 and 127.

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
