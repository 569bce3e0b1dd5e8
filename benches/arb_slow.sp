wharf-taps arbiter offset, 20 ns range
.param spacing=20e-9
.csparam period_guess=20e-9 read_after=8e-9

* static controls: 20 ns range, code 28
rrange range 0 1k
rt5 trim5 0 1k
rt4 trim4 vdd 1k
rt3 trim3 vdd 1k
rt2 trim2 vdd 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

.include arb_common.inc
.end
