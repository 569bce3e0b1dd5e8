# Crossing runs

The sign-off corners put the slow process at low supply and cold, and the fast one at high supply
and hot, with the passives following the transistors. The specification's ranges allow other
crossings, and each block's shortest bench was run once at four of them, on the extracted line
and bias with the routes of the floorplan in wt_top. A fifth, fast and cold at high supply, was
added with the kit cells from their layout:

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | -20 C | typical |
| ff_hot_lowv | ff | 1.08 V | 85 C | best case |
| ss_cold_pbest | ss | 1.08 V | -20 C | best case |
| ff_hot_pworst | ff | 1.32 V | 85 C | worst case |
| ff_cold_pbest | ff | 1.32 V | -20 C | best case |

## The design of 7387d23

The bias with five-device vp legs and four-device copy legs, the input mirror at 236 fingers and
the mirror rows' poly end dummies (7387d23, the circuit of the CI run that the README gives) was
run at the crossings that bound the trim window and at the fast, cold, high-supply one, with the
commands that `make crossings` holds for them, started by hand on a clean clone of 7387d23 beside
that CI run (`signoff sim` with `--samples 0`):

```
signoff sim signoff/wharf_taps.toml cal_fast --corner ss_cold --at ibias=9.5u --samples 0 --out build/ibias_low
signoff sim signoff/crossings/wharf_taps_crossings.toml cal_slow --corner ff_hot_lowv --at ibias=10.2u --samples 0 --out build/ibias_high
signoff sim signoff/crossings/wharf_taps_crossings.toml cal_slow --corner ff_hot_lowv --samples 0 --out build/lowv
signoff sim signoff/crossings/wharf_taps_crossings.toml cal_fast cal_slow --corner ff_cold_pbest -j 2 --samples 0 --out build/cold
```

| Run | Calibrated total | Code |
|---|---|---|
| cal_fast at ss_cold, 10 uA (CI run) | 4.9855 ns | 55 |
| cal_fast at ss_cold, ibias 9.5 uA (5% low) | 4.9987 ns | 60 |
| cal_slow at ff_hot_lowv, 10 uA | 20.037 ns | 2 |
| cal_slow at ff_hot_lowv, ibias 10.2 uA (2% high) | 20.043 ns | 1 |
| cal_fast at ff_cold_pbest | 5.0103 ns | 25 |
| cal_slow at ff_cold_pbest | 20.092 ns | 10 |

The 5 ns range needs the most current at ss_cold and the 20 ns range the least at ff_hot_lowv. A
code c pins at 63 when ibias is low by 1 - (55 + c)/118 and at 0 when it is high by (55 + c)/55 - 1,
which puts the ends at about 6.8% low (9.32 uA) and 3.6% high (10.36 uA); the runs at 5% low and
2% high locked at 60 and 1, where that arithmetic puts them (60.8 and 0.9). The window is not
centred between those two ends. The 20 ns range at tt locks at code 8, the lock row's lower end, so
the current cannot rise, and the worst code step at ss_cold (settle_code, 0.930% against 1%) keeps
it from falling (doc/design_notes.md, "Centring on the new bias"). The bias input's tolerance is
therefore about 6.8% low and 3.6% high, against about 7.6% and 7.3% on the previous bias (below):
the five-device vp legs draw 2.4 to 6% more limiter current than the seven-device ones at the same
DAC current, most at the fast corner, which widens the current needed between the window's ends
(doc/design_notes.md). The cal_fast run at
9.5 uA reads as a miss of lock_fast (60 against 59), a row that holds at nominal ibias only.

At ff_cold_pbest, where cal_slow stopped on "timestep too small" with the kit cells from the kit's
SPICE netlist (doc/design_notes.md), both calibrations ran to their ends and locked inside the
window.

## The design with the kit cells from their layout, on the previous bias

The lighter cell (PMOS switch 3.5u), the halved vp legs and the mirror at 228 fingers (d3803fc,
with the kit cells named in the calibration benches on 104bb36) were run at the crossings that
bound the trim window and at the new one. The runs are the commands that `make crossings` holds,
started by hand beside other runs (`signoff sim` with `--samples 0`). The other benches at the
four older crossings were not run again on this design, so the table further down belongs to the
design of 80d81fc.

| Run | Calibrated total | Code | CPU |
|---|---|---|---|
| cal_fast at ff_cold_pbest | 4.985 ns | 27 | 3425 s |
| cal_slow at ff_cold_pbest | 20.285 ns | 12 | 2474 s |
| cal_slow at ff_hot_lowv | 20.170 ns | 4 | 2103 s |
| cal_fast at ss_cold, ibias 9.5 uA (5% low) | 5.003 ns | 59 | 2999 s |
| cal_slow at ff_hot_lowv, ibias 10.4 uA (4% high) | 20.164 ns | 2 | 2095 s |

The 5 ns range needs the most current at ss_cold, where it locks at code 54 with 10 uA, and the
20 ns range the least at ff_hot_lowv, where it locks at code 4. With ibias 5% low the first still
locked at 59 and with ibias 4% high the second at 2, so both ranges lock without pinning over
9.5 to 10.4 uA. A code c pins at 63 when ibias is low by 1 - (55 + c)/118 and at 0 when it is high
by (55 + c)/55 - 1, which puts the ends at about 7.6% low and 7.3% high. The window is as even
between the two as a mirror step of four fingers allows, so the bias input's tolerance is about
plus or minus 7%, of which plus 4% and minus 5% were run.

cal_slow at ff_cold_pbest stopped on "timestep too small" at 1.356 us on the circuit of a65ee4e,
with the kit cells copied from the kit's SPICE netlist (doc/design_notes.md).

## The design of 80d81fc

A fifth crossing, ff_cold_pbest (ff, 1.32 V, -20 C, best-case passives), is now in the
configuration. On this circuit cal_slow stops there on "timestep too small" at 1.356 us, because
the tap flip-flops' nodes carry no wiring in the kit's SPICE netlist (doc/design_notes.md); with
the kit cells from their layout it runs to its end. `make crossings` also calibrates each range
at the end of the trim window that it nears with ibias off nominal (IBIAS_LOW and IBIAS_HIGH).

The command is `make crossings` (configuration `signoff/crossings/wharf_taps_crossings.toml`). The
figures below come from the same command run by hand on the design of 80d81fc (NMOS limiter
2u/0.65u, vn legs of eight 4.2u/1.24u devices, mirror at 112 fingers), beside the last 21 minutes
of a CI run:

```
signoff sim signoff/crossings/wharf_taps_crossings.toml bias startup stage arb_fast arb_slow \
    cal_fast cal_slow -j 8 --samples 0 --out build/crossings
```

The stage bench ran its nominal draw only. Limits are the sign-off rows' own where a row exists,
and the lock codes are held to 1 to 62 here (no pinned code), against 8 to 59 at the sign-off
corners.

| Bench, figure | Limit | ss_cold_typ | ff_hot_lowv | ss_cold_pbest | ff_hot_pworst |
|---|---|---|---|---|---|
| bias, range-ratio error | 5% | 3.88% | 4.35% | 3.87% | 4.29% |
| bias, PMOS copy margin at code 63 |  | 45 mV | 37 mV | 44 mV | 276 mV |
| bias, vp and vn at code 63 |  | 0.304, 0.696 V | 0.430, 0.649 V | 0.303, 0.697 V | 0.672, 0.650 V |
| startup, limiter current error | 1% | 0.0045% | 0.0009% | 0.0047% | 0.0013% |
| stage, c8 fall and rise at code 39 |  | 368.3, 355.6 ps | 288.3, 302.4 ps | 367.8, 355.3 ps | 288.8, 305.1 ps |
| arb_fast, offset (latch part) | -10 to 10 ps | -0.47 (-0.16) ps | -0.49 (-0.65) ps | -0.46 (-0.15) ps | 0.36 (0.00) ps |
| arb_slow, offset (latch part) | -10 to 10 ps | -0.45 (0.66) ps | 0.30 (-0.03) ps | -0.82 (0.30) ps | -0.47 (-12.05) ps |
| cal_fast, calibrated total (code) | 4.85 to 5.15 ns, code 1 to 62 | 5.009 ns (56) | 5.027 ns (29) | 4.998 ns (56) | 5.007 ns (31) |
| cal_slow, calibrated total (code) | 19.4 to 20.6 ns, code 1 to 62 | 19.971 ns (19) | 20.280 ns (4) | 20.156 ns (18) | 20.097 ns (15) |
| cal_fast, cal_slow CPU |  | 2508 s, 1625 s | 2479 s, 1621 s | 2330 s, 1599 s | 2720 s, 1802 s |

Every figure holds its limit. At ff_hot_lowv the range-ratio error is 4.35%, where the schematic
run on 38e536c read 6.3%: the PMOS copy now keeps 37 mV of saturation at code 63 there (64 mV
short before), because the larger NMOS limiter holds vn at 0.65 V. The 20 ns range locks at code 4
at ff_hot_lowv, below the sign-off corners' window of 8 to 59, because the low supply shrinks the
C times V over I part of the delay while the fast process needs little current. It pins at neither
end, and no crossing pins a code at 0 or 63. The 5 ns range locks at code 56 at both slow
crossings, as at ss_cold.

The arbiter's latch part reads -12.1 ps in the 20 ns range at ff_hot_pworst (7.9 ps on the
schematic before), while the offset, which includes both paths and is what the row holds, reads
-0.5 ps; the two paths and the latch lean by about as much in opposite directions there.
