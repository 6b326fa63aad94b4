# Match bench: the even path's -x(n) coefficient and the previous phase

With the real clkgen the fit read the -x(n) coefficient k as 1.0108 (+) and 1.0105 (-) on the even
path and 1.0004 and 1.0003 on the odd path (match command at tt, nominal circuit, after the switch
resizing; 1.0017 against 0.9998 before it).

Cause: a bench artefact over a real coupling. A scratch deck at tt gave the two paths independent
sequences (DAC, input and null visits, states within 0.3 V) and fitted each path with the previous
phase's output, the other path's state x_p, as one more term:

    x(j) = -k x(j-1) + m x_p - a u + b v + c

| path | k+ | k- | m | G | rms |
|---|---|---|---|---|---|
| even | 1.00533 | 1.00523 | -0.00502 | 1.01544 | 21.5 uV |
| odd | 1.00540 | 1.00545 | -0.00503 | 1.01593 | 18.6 uV |

Without m the same records left 619 and 664 uV rms. So the two paths are alike (k about 1.0053 on
both, + and - within 0.02%), and the transfer carries -0.50% of the previous phase's output. In the
match sequence both paths run the same states one phase apart: the even path's previous phase holds
about +x(j-1), which reads as k - m = 1.0103; the odd path's holds about its own new state, which
divides k, a and b alike by 1 - m, so k reads 1.0003 and G = a/b is unchanged. R1's check (+ and -
equal within 0.05% a path) holds either way.

Open: the coupling m is a property of the circuit, not of the bench. In the modulator it ties each
path's transfer to the other path's state: x(n+2) = -k x(n) + m x(n+1) puts the resonator's poles
at radius sqrt(k) = 1.0026 and moves them by about -m/2 rad, some 13 kHz above fs/4. Its cause (the
larger switches' charge, or the shared summing and output nodes across the phase change) is not yet
found; the match bench does not yet print m.
