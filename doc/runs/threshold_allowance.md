# Threshold comparator offset allowance

The model bench moves the threshold comparator's offset away from its simulated value, in 2 mV
steps refined to 0.25 mV, until one of the model's rows over all codes fails: a conversion longer
than 2.0 us, a missing code, or a DNL beyond 0.5 LSB (`kiestep/allowance.py`, printed as
th_allow_lo_mv and th_allow_hi_mv). The search stops at 16 mV either way. The model carries each
comparator's own preamp time constant (tau_p for the zero-crossing comparator, tau_p_th for the
threshold comparator).

Runs: `signoff sim signoff/kiestep.toml model --corner tt|slow|fast` (model, with parameters from
the schematic of every block and the extracted source array). The offset sigma is from
`signoff sim signoff/kiestep.toml compth --corner tt|slow|fast` (schematic, 20 mismatch samples,
IB from kiestep_bias).

| corner | vos_th in the model | allowance | offset sigma | 3 sigma |
|---|---|---|---|---|
| tt | 0.20 mV | -16 (search limit) .. +12.5 mV | 2.60 mV | 7.80 mV |
| slow | 0.06 mV | -13.25 .. +9.75 mV | 2.67 mV | 8.01 mV |
| fast | 0.17 mV | -16 (search limit) .. +14.5 mV | 2.60 mV | 7.79 mV |

A positive offset raises the coarse threshold, so the residue after coarse grows and the longest
conversion reaches 2.0 us first. The rows threshold_offset_tt, threshold_offset_slow and
threshold_offset_fast hold 3 sigma within the positive side at each corner.
