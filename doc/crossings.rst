Crossings of the specification's ranges
=======================================

The three locked corners pair slow transistors with a cold, low supply and
worst-case passives, and fast transistors with a hot, high supply and
best-case passives. The specification's ranges also allow the crossings
below, at which each block's shortest bench was run once, outside CI, by
``make crossings`` (``signoff sim corners/crossings.toml dc wake loop
bandgap_loop --samples 0``) on the schematic of the sources committed with this
file. Every block worked at every crossing and every row held, so no row was
added to the sign-off and nothing went into ``signoff/pending``.

============  =======  ======  ========  ==========  ==========
Corner        Process  Supply  Temp (C)  Passives    Bipolars
============  =======  ======  ========  ==========  ==========
ss_cold_typ   ss       2.7 V   -40       typical     typical
ff_hot_low    ff       2.7 V   85        bcs         bcs
tt_wcs        tt       3.3 V   27        wcs         wcs
tt_bcs        tt       3.3 V   27        bcs         bcs
ss_bcs        ss       2.7 V   -40       bcs         bcs
ff_wcs        ff       3.6 V   85        wcs         wcs
============  =======  ======  ========  ==========  ==========

===========  =========  =========  ===========  ==========  =======  ========  ========  ===========
Corner       Final (V)  Wake (us)  Inrush (mA)  X low (mV)  Low (V)  High (V)  PM (deg)  BG PM (deg)
===========  =========  =========  ===========  ==========  =======  ========  ========  ===========
ss_cold_typ  1.1856     8.93       26.9         -109        1.1855   1.2054    72.7      71.6
ff_hot_low   1.1953     4.09       63.4         -112        1.1952   1.2191    77.8      68.4
tt_wcs       1.1919     8.18       29.1         -114        1.1918   1.2128    70.1      74.8
tt_bcs       1.1925     4.42       49.0         -128        1.1925   1.2136    77.6      67.7
ss_bcs       1.1874     6.38       35.4         -115        1.1873   1.2072    77.1      69.3
ff_wcs       1.1942     6.24       36.8         -113        1.1942   1.2170    73.2      78.1
===========  =========  =========  ===========  ==========  =======  ========  ========  ===========

Final, Wake, Inrush and X low come from the wake run into 120 ohm, Low and
High from the dc run over 0 to 10 mA at the corner's supply, PM is the
regulation loop's phase margin at 10 mA and BG PM the bandgap loop's.
