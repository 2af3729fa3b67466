Package pair and bench transmitter: design notes
================================================

Dielectric branches lost their loss
-----------------------------------

The first fit of the shunt R-C branches minimised the error of the complex
admittance as a whole. The conductance is only tan_delta (0.012) of the
susceptance, so the fit matched C and left G between 31 % and 90 % of its
value, and the ladder lost 4.77 dB at 8 GHz instead of 5.0 dB. The real and
the imaginary parts are now fitted each to its own relative error, which holds
G within 0.5 % from 100 MHz to 25 GHz and C within 2.2 %.

Lumped ladder loses more than the line
--------------------------------------

With 40 sections of 3.25 ps the ladder lost 0.33 dB more than the line
equations at 25 GHz. A lumped LC ladder attenuates 1/sqrt(1 - (omega tau/2)^2)
times more than the line whose R and G it carries (3.4 % at 25 GHz). The branch
targets are scaled down by that factor, and the skin branches are then refined
by least squares on the ladder's own S21 against the equations, with the
dielectric branches left as fitted. The largest difference from 100 MHz to
25 GHz dropped to 0.019 dB (ngspice AC run ``ac`` of the channel tests).

Pulse response against the equations
------------------------------------

The ladder's transient pulse response matches the inverse FFT of the ladder's
own S21 to 0.01 % of the peak. Against the inverse FFT of the equations the
peak is 1.1 % lower and the peak sits 3 ps earlier. Constant tan_delta with
constant C is not causal, and the equations give a precursor of about 0.5 %
of the peak ahead of the line delay, which the ladder cannot reproduce. The
test compares with both references and gives the equations a peak time
tolerance of 4 ps, because the pulse top is flat to 1 % over 10 ps.
