# Noise on the input device's gate

The first model bench (signoff sim of the model bench on commit e011131, run M) estimated 317, 188
and 357 uV rms per frame at tt, ss_cold and ff_hot against the 40 uV row. Without the bias lines
the same estimate is 23.4, 21.5 and 25.5 uV, close to the plan's 25 uV.

Cause: vcg, the gate of the common-gate input device, is driven by the bias block's servo, which
follows vref. In .noise of the model's front-end deck at tt, vcg carries 239 nV/sqrt(Hz) at
20 MHz. The input device's source follows its gate at that frequency, and the photodiode's 5 pF
turns the source's noise voltage into a current that the steering demodulates like the light. The
largest shares come from M27 and M25 at vref's divider, M40 of the servo and the M48 and M49 mirrors
that feed them. The vcg bypass of about 1 pF does not hold the gate quiet against the servo's
output impedance at 20 MHz.

Probe: an ideal 5 pF capacitor from vref to ground, in the same deck at tt outside the model bench,
cut the folded current noise from 109 to 28.5 pA/sqrt(Hz). Most of the rest came from the servo's
M40, M42 and M39.

Not fixed yet. The candidates are a filter on vref ahead of the servo and a larger bypass on vcg,
each of which moves the bias block's start-up and the wake-up time, so either one needs the whole
channel run again at every corner. The noise row stands in signoff/pending.
