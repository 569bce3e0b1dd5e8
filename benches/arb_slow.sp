wharf-taps arbiter offset, 20 ns range
.param code=9
.param spacing=20e-9
* first guess of the line delay, the latch's time after rep's edge B, and a time step that
* scales with the ramps
.csparam period_guess=20e-9 latch_time=4e-9 time_step=40e-12

rrange range 0 1k

.include arb_common.inc
.end
