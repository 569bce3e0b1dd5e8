# Design notes

Each failure met while designing, with its cause and the fix. Figures are from schematic runs at
the typical corner unless a note says otherwise.

## Long limiters made the cell slow

A first cell sized its limiters for matching alone (about 2 um2 each) and gave stage delays near
1 ns at the fast range's current. The limiter's own channel charge hangs on the output node and is
swung with it at every edge, so a large limiter is a large load. The limiters are now 2.4u/0.24u
(PMOS) and 0.6u/0.4u (NMOS), and the switching devices stay small. The matching that the limiters
give up is made up in the bias legs, whose area is not on the signal path.

## The time step was capped by the print step

A first line deck with `.tran 2p 12n` took 68 s of CPU for 12 ns of the line with its flip-flops.
ngspice caps its largest internal step at the print step, so the run took a point every 2 ps. With
`.tran 50p` the same deck took 12.5 s and moved the total delay by 0.2%.

## A tolerance set before reset was lost

The rate deck first set `option reltol` inside its loop and then called `reset`, which restores the
deck's options, so both passes ran at the default tolerance. The option is now set after `reset`.

## Bias legs at the limiter's length did not scale 4:1

Single long legs at the limiters' channel length gave range ratios between 4.7 and 8, because the
diode runs at a larger Vds than the limiter and the short-channel devices' output conductance does
not cancel. Each leg is now a series stack of short devices (PMOS 8 x 3.6u/0.36u, NMOS
13 x 1.5u/0.68u), whose unit length was chosen so that the ratio comes out near 4.0 over the trim
range. The stacks also give the leg the gate area that matching needs (10.4 and 13.3 um2).

## The PMOS copy leaves saturation at ss_cold, code 63

At ss_cold and code 63 the NMOS range ratio reads 3.68 against 4.0. The NMOS limiter needs vn near
0.82 V there, so the PMOS copy that feeds the vn diode has only 0.26 V across it while its
overdrive is about 0.35 V. The rule that vn stays below 0.9 V is not enough at 1.08 V. The fix is
still open: a wider NMOS limiter and legs would lower vn. The row bias_ratio stays on the pending
list until then.

## The arbiter's SR latch added hysteresis

NAND2 inputs hung straight on the StrongARM outputs gave an offset that depended on the SR latch's
starting state (about 9 ps in the fast range and 60 ps in the slow range). The latch outputs now
drive kit inverters, and the SR latch is built from NOR2 cells, so both starting states give the
same offset.

## The squarer's trip level had to come down

A first inverter with a static trip of 0.7 V clocked the latch near 0.95 V in the fast range,
because the squarer's own delay adds ramp before the clock rises. The first inverter is now close
to balanced (static trip about 0.57 V), which makes the latch sample near 0.79 V in the fast range
and 0.64 V in the slow range at tt. The sampling level now differs between the ranges.

## The search model missed its reset at time zero

With rst_n held low from time zero, the Verilator model inside d_cosim saw no falling edge and did
not reset, so in the slow range its gated clock never woke. The library is built with
`--x-initial-edge`, which makes the initial low level act as an edge.
