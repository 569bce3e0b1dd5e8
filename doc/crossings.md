# Crossing runs

The sign-off corners put the slow process at low supply and cold, and the fast one at high supply
and hot, with the passives following the transistors. The specification's ranges allow other
crossings, and each block's shortest bench was run once at four of them, on the extracted line
and bias with the routes of the floorplan in wt_top:

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | -20 C | typical |
| ff_hot_lowv | ff | 1.08 V | 85 C | best case |
| ss_cold_pbest | ss | 1.08 V | -20 C | best case |
| ff_hot_pworst | ff | 1.32 V | 85 C | worst case |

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
