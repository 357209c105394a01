.. Written by potra/mismatch.py (make mismatch-split). Run it again rather than
   editing this file.

The split below was made by ``make mismatch-split on commit 19b482e`` (100 samples a group, dc bench, ff_hot at 3.6 V, the highest output over 0 to 10 mA).

=================  ==================  =================
Group              Sigma at VOUT (mV)  Share of variance
=================  ==================  =================
divider            1.85                13%
bandgap resistors  1.74                11%
Q1 and Q2          3.38                43%
Q3                 1.29                6%
core mirror        2.27                20%
bandgap OTA        2.96                33%
error amplifier    2.58                25%
gate buffer        0.13                0%
the rest           0.04                0%
every device       5.15                100%
=================  ==================  =================

The groups' variances add up to 151% of the whole circuit's, which is outside 20%, so the groups interact or the sample count leaves their sum uncertain.
