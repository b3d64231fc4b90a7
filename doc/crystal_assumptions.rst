===================
Crystal Assumptions
===================

1 Design
========

The Pierce amplifier drives a 32.768 kHz tuning-fork watch crystal. The
crystal is described by its Butterworth-Van Dyke (BVD) model, a motional
branch of Rm, Lm and Cm in series, in parallel with the shunt capacitance
C0. The amplifier presents the rated load capacitance CL across the crystal, formed by
the two Pierce capacitors in series with the parasitics at the pins.

The values below are assumptions rather than measurements of a part. The
sizing reads them, in SI units, from the default crystal file
``specs/crystal_7pf.tcl``.

2 Model Values
==============

The values of the BVD model, their keys in the crystal file and the source
of each are given below.

.. list-table::
   :header-rows: 1
   :widths: 10 8 16 40

   * - Parameter
     - Key
     - Value
     - Source
   * - f
     - f
     - 32.768 kHz
     - Frequency at the rated load, the way a watch crystal is specified.
   * - Rm
     - rm
     - 70 kOhm
     - Worst-case series resistance of a 32.768 kHz tuning-fork watch
       crystal, as given in typical datasheets of such crystals.
   * - Cm
     - cm
     - 3.5 fF
     - Typical motional capacitance of such crystals.
   * - C0
     - c0
     - 1.3 pF
     - Typical shunt capacitance of such crystals.
   * - CL
     - cl
     - 7 pF
     - Rated load capacitance.
   * - Lm
     - lm
     - 6743.0358 H
     - Derived from f, Cm, C0 and CL (Section 3).

3 Motional Inductance
=====================

A watch crystal is trimmed to f when loaded by CL, so its series resonance
lies below f. Lm is chosen so that the loaded resonance falls exactly at f.

::

    f_loaded = fs (1 + Cm / (2 (C0 + CL)))
    fs       = 1 / (2 pi sqrt(Lm Cm))

    Lm = (1 + Cm / (2 (C0 + CL)))^2 / ((2 pi f)^2 Cm)
       = 1.00042177 x 6740.193 H = 6743.036 H

The series resonance fs is then 32761.09 Hz, and the pulling by CL is
3.5 fF / (2 x 8.3 pF) = 210.84 ppm. Note that an Lm taken from a series
resonance at 32.768 kHz (6740.193 H) puts the correctly loaded crystal
211 ppm high, at 32774.91 Hz.

The crystal reader refuses a crystal whose loaded resonance is more than
5 ppm from f. The error message names Lm and Cm and gives the loaded
frequency and its error in ppm. The value 6743.0358 H in the default file
is 0.0006 ppm from f.

4 Derived Figures
=================

The amplifier must supply a transconductance above gm_crit to cancel the
loss in Rm. With w = 2 pi f and the approximation of a high Q the critical
transconductance is the following.

::

    gm_crit = 4 Rm w^2 (C0 + CL)^2
            = 4 x 70 kOhm x (2 pi x 32768 Hz)^2 x (8.3 pF)^2 = 0.818 uS

The figures of the crystal itself are listed below.

==================================  =======================  ===========
Figure                              Formula                  Value
==================================  =======================  ===========
Series resonance                    1 / (2 pi sqrt(Lm Cm))   32761.09 Hz
Quality factor                      w Lm / Rm                19 833
Ring-down time constant             2 Lm / Rm                193 ms
==================================  =======================  ===========

The ring-down time constant is the decay of the amplitude with the amplifier
off. During start-up the amplitude grows with the time constant
2 Lm / (Rneg - Rm), where Rneg is the magnitude of the negative resistance
seen by the motional branch. At a gain margin of 5 this is a quarter of the
ring-down time constant, about 48 ms.

5 Amplifier Limits
==================

The crystal file can also carry the limits that the amplifier is sized
against. Each is optional and takes the default below when it is left out.
The defaults come from the specification table of the 32.768 kHz Pierce
amplifier, the locked table ``signoff/pierce.limits.toml``.
The keys are listed below with their defaults. In the crystal file they are
given in SI units, as are the model values (supply_max 500e-9).

.. list-table::
   :header-rows: 1
   :widths: 14 12 40

   * - Key
     - Default
     - Meaning
   * - vdd_min
     - 1.164 V
     - Lowest supply from the LDO output at which the limits apply.
   * - vdd_max
     - 1.236 V
     - Highest supply. It must be above vdd_min.
   * - gain_margin
     - 5
     - Least ratio of the negative resistance seen by the motional branch
       to Rm. It must be above 1.
   * - supply_max
     - 500 nA
     - Largest current drawn from the supply while oscillating.
   * - startup_max
     - 1.0 s
     - Longest time from enable until the amplitude reaches 90 % of its
       final value.

The crystal keys and every limit must be above zero.
