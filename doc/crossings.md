# Crossing runs

The sign-off corners put the slow process at low supply and cold, and the fast one at high supply
and hot, with the passives following the transistors. The specification's ranges allow other
crossings, and each block's shortest bench was run once at four of them, on the schematic:

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | -20 C | typical |
| ff_hot_lowv | ff | 1.08 V | 85 C | best case |
| ss_cold_pbest | ss | 1.08 V | -20 C | best case |
| ff_hot_pworst | ff | 1.32 V | 85 C | worst case |

The command is `make crossings` (configuration `signoff/crossings/wharf_taps_crossings.toml`), run
once on commit 38e536c, which runs

```
signoff sim signoff/crossings/wharf_taps_crossings.toml bias startup stage arb_fast arb_slow \
    cal_fast cal_slow -j 6 --samples 0 --out build/crossings
```

The figures below are from that commit. Since then the NMOS limiter (1.25u/0.55u), the NMOS bias
legs (eight 2.5u/1u devices) and the input mirror (128 fingers) have changed, and the benches run
on the extracted line and bias; the crossings have not been run again.

The stage bench ran its nominal draw only. Limits are the sign-off rows' own where a row exists,
and the lock codes are held to 1 to 62 here (no pinned code), against 8 to 59 at the sign-off
corners.

| Bench, figure | Limit | ss_cold_typ | ff_hot_lowv | ss_cold_pbest | ff_hot_pworst |
|---|---|---|---|---|---|
| bias, range-ratio error | 5% | 4.00% | 6.31% | 3.99% | 4.38% |
| bias, PMOS copy margin at code 63 |  | -53 mV | -64 mV | -54 mV | 167 mV |
| bias, vp and vn at code 63 |  | 0.304, 0.798 V | 0.430, 0.754 V | 0.303, 0.798 V | 0.672, 0.760 V |
| startup, limiter current error | 1% | 0.0035% | 0.0027% | 0.0035% | 0.0026% |
| stage, c8 fall and rise at code 35 |  | 381.1, 361.5 ps | 291.9, 291.7 ps | 380.9, 360.3 ps | 300.6, 301.4 ps |
| arb_fast, offset (latch part) | -10 to 10 ps | 0.21 (0.49) ps | -0.45 (-0.51) ps | 0.23 (0.50) ps | -0.77 (-0.79) ps |
| arb_slow, offset (latch part) | -10 to 10 ps | -1.57 (-0.59) ps | -0.12 (0.81) ps | -0.38 (0.54) ps | -1.57 (7.89) ps |
| cal_fast, calibrated total (code) | 4.85 to 5.15 ns, code 1 to 62 | 5.017 ns (53) | 4.985 ns (24) | 5.009 ns (53) | 5.021 ns (28) |
| cal_slow, calibrated total (code) | 19.4 to 20.6 ns, code 1 to 62 | 20.004 ns (21) | 20.019 ns (7) | 20.186 ns (20) | 20.156 ns (18) |
| cal_fast, cal_slow CPU |  | 1309 s, 668 s | 1236 s, 685 s | 1310 s, 675 s | 1364 s, 854 s |

Every figure holds its limit except one. At ff_hot_lowv the bias bench's range-ratio error is
6.3% against the project's 5%, because the PMOS copy is 64 mV short of saturation at code 63
(doc/design_notes.md has the cause). The line locks at code 24 (5 ns) and 7 (20 ns) there, so the
top codes are not used, and the case is listed in `signoff/pending` as crossing_bias_ratio. The
20 ns range's code 7 at that crossing is below the sign-off corners' window of 8 to 59 but pins at
neither end, and no crossing pins a code at 0 or 63.

The PMOS copy is short of saturation at code 63 at both ss_cold crossings as well (-53 mV), as at
the ss_cold sign-off corner, and the range ratio still holds there (4.0%). The arbiter's latch
part reads 7.9 ps in the 20 ns range at ff_hot_pworst while the offset, which includes both paths,
reads -1.6 ps.
