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

The crossings have not been run on the current netlists. Until they are, the
corners do not count as closed, and ``signoff/pending`` lists the item
``crossings``.
