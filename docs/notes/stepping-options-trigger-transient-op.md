# Stepping options print a transient operating point

Setting `gminsteps=0 srcsteps=0 noopiter` in the stab bench made ngspice print "Transient op started"
even though the run uses uic, which the stab post script takes as a forbidden fallback.

Fix: the benches set none of these options. They run with uic and skip the operating point entirely.
