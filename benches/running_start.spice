* Ilorel operating point of the running macro, for a transient that starts with EN high
* The capacitor starts above the trigger's upper threshold, so the trigger starts in its
* discharge phase with its output low. There the enable latch is open and follows EN, and the
* run latch follows the ready comparator; the latch nodes and the comparator's output are set to
* the levels that they hold while the macro runs, so the operating point has one solution.
* The including deck turns off ngspice's transient fallback (optran 1 1 1 0 10u 0), so an
* operating point that still fails stops the run with an error.
.ic v(xosc.vcap)=0.8
.ic v(xosc.enl)={vdd}
.ic v(xosc.xoutbuf.x1)={vdd}
.ic v(xosc.xoutbuf.q1b)=0
.ic v(xosc.run)={vdd}
.ic v(xosc.xoutbuf.x2)=0
.ic v(xosc.xoutbuf.q2)={vdd}
.ic v(xosc.rdy)={vdd}
.ic v(xosc.xbias.rdb)=0
