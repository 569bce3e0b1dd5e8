wharf-taps arbiter offset, 5 ns range
.param spacing=5e-9
.csparam period_guess=5e-9 read_after=3.5e-9

* static controls: 5 ns range, code 48
rrange range vdd 1k
rt5 trim5 vdd 1k
rt4 trim4 vdd 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

.include arb_common.inc
.end
