.. ============================================================================
.. crossings.rst  block benches at the crossings of the ranges
.. ============================================================================

Crossings
=========

1. Corners
----------

The corners of the limits pair slow devices with slow passives and the low
supply, and fast devices with fast passives and the high supply. The
configuration ``crossings/crossings.toml`` crosses them, and ``make crossings``
runs every block bench (``ota_dc``, ``loop``, ``integrator``, ``cmfb``,
``comparator``, ``phases``, ``powerdown``) at each of the corners below,
against the same limits. It lies outside ``signoff/``, so CI does not run it.

The crossing corners are listed in the following table.

============  =======  ======  ======  ========
Corner        Devices  Supply  Temp    Passives
============  =======  ======  ======  ========
ss_cold_typ   ss       1.08 V  -40 C   typical
ff_hot_low    ff       1.08 V  85 C    typical
ss_bcs_hot    ss       1.08 V  85 C    bcs
ss_bcs_cold   ss       1.08 V  -40 C   bcs
ff_wcs_hot    ff       1.32 V  85 C    wcs
ff_wcs_cold   ff       1.32 V  -40 C   wcs
============  =======  ======  ======  ========

2. Results
----------

``make crossings`` was run on the committed netlists with the schematic OTA
(the configuration lists no layout) and gave SIGNOFF PASS. Every row held at
every crossing corner. The bench ``cmfb`` has no row, so the run left it out.
The following table gives each figure at each corner.

==================  ===========  ==========  ==========  ===========  ==========  ===========  ======
Figure              ss_cold_typ  ff_hot_low  ss_bcs_hot  ss_bcs_cold  ff_wcs_hot  ff_wcs_cold  Limit
==================  ===========  ==========  ==========  ===========  ==========  ===========  ======
settling (ns)       17.64        14.31       13.48       17.24        13.96       10.22        <= 20
phase margin (deg)  73.2         78.6        77.6        72.9         78.9        80.0         >= 60
CM margin (deg)     101.3        97.2        100.3       103.1        93.9        94.1         >= 45
loop bias (mV)      1.52         0.01        1.35        1.14         1.28        1.11         <= 10
power-down (uA)     0.006        0.423       0.144       0.006        0.448       0.014        <= 1
OTA gain (dB)       66.76        61.54       60.67       66.13        64.39       69.80        >= 60
OTA swing (mV)      640          567         573         654          776         845          >= 500
decision (ns)       2.40         0.56        1.18        2.40         0.38        0.39         <= 3
least gap (ns)      1.008        0.691       0.898       0.932        0.622       0.616        >= 0.4
largest gap (ns)    1.268        0.849       1.166       1.190        0.734       0.718        <= 1.5
early lead (ns)     0.566        0.507       0.739       0.566        0.392       0.283        0.3-0.6
==================  ===========  ==========  ==========  ===========  ==========  ===========  ======

The OTA gain has the least margin, 0.67 dB over its row at ss_bcs_hot (slow
devices with fast passives at 85 C). The early lead, which no row holds, misses the plan's window at ss_bcs_hot and
ff_wcs_cold exactly as it does at ss_hot and ff_cold, and stays in the pending
row ``early_lead``.
