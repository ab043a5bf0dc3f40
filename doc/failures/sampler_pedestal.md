# Sampler: held samples worse than tracking

The sampler bench reads each held sample when the first decision would fire, so the charge-injection pedestal counts beside the tracking error. Every figure below comes from benches/sampler.sp on the schematics, run by hand with the sampler cell swapped in, on 2026-12-25.

## Tracking fixed, distortion still there

The pMOS n-well switched to the input and the sizes of the earlier continuous-tracking sweep (nMOS 6/1 um, pMOS 16/0.5 um) tracked the sine with -68 to -90 dBc THD at every corner, read on the plate just before the sampling edge. The held samples of the same runs read -58.7 dBc at tt and -60.4 dBc at ff_cold, almost all third harmonic. Held THD at ff_cold grew worse with the nMOS gate area: -66.5 dBc at 4/0.5 um, -63.3 at 4/1 um, -61.2 at 6/1 um and -55.4 at 8/2 um. The pMOS width moved it by 2 dB at most.

The nMOS channel charge is drawn from a body at ground, so its threshold and its charge follow the input through the body effect, and the half of that charge that lands on the plate carries a cubic term. Tying the nMOS body to the input, with nothing else changed, moved ff_cold from -66.5 to -70.6 dBc. Switching the n-well back to vdd in hold, or leaving it floating at the sampled level, changed nothing (-61.3 dBc at tt either way), so the well swing is not the cause.

## Fix

The nMOS is placed in an isolated p-well (the kit's isolbox) whose body follows the input while tracking and goes to ground in hold, as the pMOS n-well does with vdd. Its gate is cut to 3/0.7 um (2.1 um2), where it still balances a 13/0.5 um pMOS at ss_cold. Held THD is then -67.9 dBc at tt and -71.1 at ff_cold. Half-size dummy switches on the opposite phase were also tried on nMOS 4/0.5 um and pMOS 12/0.5 um. They cut the pedestal's gain from +2.9 % to -0.8 % and its cubic term at ff_cold (-73.5 dBc), but tracking still limited tt, ss_hot and ss_cold to about -59 dBc, they added 55 fF to each top plate, and each run took six CPU minutes instead of 45 seconds. They were not kept. The records are in doc/sampler_attempts.md.
