Reference threshold of the retention model
==========================================

The model used to take as its reference the columns' mean threshold less the mean offset
of the offset bench's sixteen amplifiers, and called the fitted median that of an amplifier
with no offset. The offset bench's offset and a column's threshold share a sign (both are
the margin, RBL less the reference, at which the amplifier turns from 1 to 0), so the sign
of the subtraction was right. What it subtracted was not. The offset bench holds schematic
amplifiers, whose mean is -24 to -40 mV, while the model's columns are drawn and carry the
drawn amplifier, whose mean is -3.0 to +4.7 mV (row column_mean_offset). The reference
therefore sat 24 to 40 mV above the columns' own thresholds, where a stored 1 fails later.

On the same seeds the fitted median moved from 582 and 581 us to 542 and 549 us at ff_hot
and 1.4 V (7.5 and 5.8%), and from 3224 and 3152 us to 2882 and 2893 us at tt (11.9 and
9.0%), which agrees with a hand estimate of 7 to 10%. The bit-failure probability at 5 us
hardly moved (1.2e-57 and 1.2e-61, against 3.5e-59 and 1.3e-62), because the old model
shifted ln t back by the same mean offset.

The reference is now the columns' mean threshold, and only the offset bench's spread enters
the model. The runs were ``signoff sim signoff/coop.toml model --corner ff_hot --at
vdd=1.4 --samples 2`` and ``signoff sim signoff/coop.toml model_check --corner tt --samples
2``, on commits 0aee08f (before) and 7539f37 (after).
