# Calibrated offset notes

## The offset record's tail is quantisation

The record of 30 mismatch samples a corner (Calibrated offset record, `make offset-record`)
met 250 uV in all 90 samples, with the worst at 175.7 uV (ss_cold). It ran with
rshunt=1e12, before the change described in the convergence design notes. Its abs(mean) + 3 sigma
passes the limit at every corner (291 uV at tt, 272 at ss_cold and 286 at ff_hot), and the
limit is missed there because the largest term is not Gaussian.

After the search the residual at the OTA input lies anywhere within half an LSB of zero, since
the half-LSB cell centres it. With an LSB of 0.267 mV (trim bench at tt) that is up to 140 uV
at the sense input after the factor 21/20, spread evenly, which has a sigma of
0.267 mV x 1.05 / sqrt(12) = 81 uV. The record's sigma is 92 uV at tt and 88 uV at ss_cold, so
the other terms together (DNL, resistor ratio, comparator offset over the integration gain)
come to about sqrt(92^2 - 81^2) = 44 uV at tt and 36 uV at ss_cold. The offsets are spread as
flatly as that picture says (tt: 15 of 30 within 60 uV, none beyond 170 uV).

For such a sum, 3 sigma of the total does not bound the tail. An even spread of +-140 uV has no
values beyond 1.73 sigma, and the tail comes from a residual near the edge plus a Gaussian draw
of 2.5 sigma or more. Its probability is about 6e-4 a corner by that estimate. Even so, the
quantisation alone gives 3 x 81 = 243 uV, so no mend of the Gaussian terms can bring
abs(mean) + 3 sigma under 250 uV. The mend is a finer last step. One way is a seventh decision
on a half-LSB bit, with a quarter-LSB cell to centre the residual, which halves the
quantisation term. It changes the DAC, the logic and the drawn core, so it needs a design
review first, and it stands on the pending list with these figures.
