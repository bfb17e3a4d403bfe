# Channel ladder fit

## Dielectric fit ripple

The first rational fit of the permittivity used four Debye poles from 200 MHz to 60 GHz and weighted every row by its relative error over 1 MHz to 20 GHz. It left ±30 % ripple in ε″ and missed the long line's |S21| by 2 dB at 3 GHz. The fit now runs from 10 MHz to 10 GHz and weights each row by the error it leaves in the line. The ε′ rows are weighted alike because they set the delay, and the ε″ rows grow with frequency up to 3 GHz because dielectric loss does. The fitted line is then within 0.1 dB of the analytic one.

## Compressed ladder

The ladder carries the loss of the whole line in only 60 to 200 ps of delay. Values scaled straight from the per-metre fit are right only to first order in R/ωL and G/ωC, and the compression multiplies both ratios by 50 to 200. With eight sections the long ladder still missed by 5 dB up to 3 GHz after the dielectric fit was corrected. The element values are now refined by Levenberg–Marquardt against the analytic S21 in magnitude and phase, with the 1 GHz point weighted ten times. This brings both ladders within 0.15 dB with three sections. Branches that the refinement shrinks below 1 % of their section's total are removed and the rest refined again, so they cost no nodes.

## Short-line pulse timing

With the refinement stopping at 3 GHz, the short ladder's pulse peaked 7.6 ps early in ngspice against the inverse FFT. The short line still passes the bit's spectrum at −16 dB at 6 GHz, and the ladder's phase was off there. The refinement now continues to 12 GHz with weights that follow the bit's spectrum after the line, and the peak is within 1.2 ps. The short pulse has a flat top, so its peak time is sensitive to small shape errors, and the test also checks the half-peak rising edge.

## Echo in the T line

The T line first took its impedance from the fitted L and C (52 Ω). The compressed ladder reflects about 0.3 at its input, so part of the wave bounced between the ladder and the 50 Ω source through the lossless T line with no loss on the way. On the long channel this showed as ±0.006 rad of phase ripple every 42 MHz and ±145 ps of group-delay ripple at 1 GHz, which the fit grid was too coarse to see. The T line is now exactly 50 Ω, so the bench source absorbs that reflection, and the group delay is within 10 ps of the line's from 0.9 to 1.1 GHz.
