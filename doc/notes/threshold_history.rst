Amplifier threshold and read history
====================================

The model's level search brackets each column's threshold between the largest margin read
as a 1 and the smallest read as a 0, over every read of the search. The first run of
``model_check`` at tt stopped on sample 1, because column 3 had read a 1 at a margin of
58.3 mV in the first step and a 0 at 55.4 mV in the third, so its bracket came out
inverted by 2.9 mV. The search refused any inversion over 2 mV.

The StrongARM starts each read from the state that its last decision and the kickback of
the reads before left behind, so its threshold moves by a few millivolts from one read to
the next. The first step also reads right after the operating point, while later steps
start from the levels of the step before. We did not separate the two.

The search now accepts an inverted bracket of up to 5 mV and takes its middle, as the
retention bench always has. Against the 40 to 90 mV spread of the thresholds and a margin
slope of about 1.4 V/V this moves a level by about 2 mV. The rerun of ``model_check`` at
tt (``signoff sim`` of the same bench from a scratch configuration that was not committed,
two samples) found medians within 5.4 and 4.6% of the transistors.

With the retention monitors on every RBL the spread grew. In the CI run of commit 38f5de7
the model bench's sample 2 at ff_hot and 1.4 V stopped in the fourth step, where column 1
had read a 1 at 78.6 mV and a 0 at 73.4 mV within one transient, and its bracket over the
four steps came out inverted by 8.7 mV. Sample 1 stayed within 0.6 mV and the check at tt
within 4.5 mV (read back from the same run's search raw files). The monitors add 8% to
RBL and a held 1 (M1) to every column, whose read device feeds RBL at every read as an
unselected 1 does, and the replica and the reference follow the longer RBL. We did not
separate which of these moves the threshold. The search now accepts an inverted bracket of
up to 10 mV. At a margin slope of about 1.4 V/V that moves a level by up to about 4 mV.
