wharf-taps arbiter offset, 5 ns range
.param code=36
.param spacing=5e-9
* first guess of the line delay, the latch's time after rep's edge B, and a time step that
* scales with the ramps
.csparam period_guess=5e-9 latch_time=2e-9 time_step=10e-12

rrange range vdd 1k

.include arb_common.inc
.end
