# Match bench: independent sequences per path

The first match decks drove the even and odd paths with different input sequences and fitted one
input coefficient for the even path. At tt on the nominal circuit the steps between adjacent codes
read 0.035% to 0.129% for a bank whose steps are all near 0.098% by construction, and span_lo moved
by 0.02% between two runs (match command, scratch runs at tt). The amplifier's nonlinearity leaves an
error of tens of microvolts that depends on the state, and with different sequences it did not cancel
between the paths.

Fix: both paths get the same sequence, and the even path's input coefficient is fitted code by code
beside the odd one, so that G_odd/G_even is taken from transfers that followed the same states.

The residuals that remained drifted slowly over the first microseconds after reset (up to 20 uV in the
DAC segment, a few microvolts later). The fit now carries a cubic in time for the offset, and each
code's two inputs share one magnitude with opposite signs. With both changes the nominal sweep at tt
read steps of 0.096% to 0.0997% (scratch run, phase stand-in), and two plan seeds gave steps that
differ by up to 0.0015%, which is the bench's present resolution of a step.
