==============================
JABOT local Miller loop ratios
==============================

The Miller branches of jabot_comp are each broken at their return node
(OUT1, the input stage's cascode node CASP, the second stage's cascode node
CASN) in benches/local.sp, with the main loop and the other branches in
place, and the return ratio is taken by Middlebrook's voltage and current
injection. The loads and currents are those at which the earlier driver
oscillated: 1 nF, 0 dB range, output current held by a DC input (a positive
current is sunk by the NMOS).

1 Before the mend
=================

With the landed netlists of commit 9bdc8f7 (plain Miller Cm1 through 9 k,
threshold 9 uA) the Cm1 return ratio at typical peaked at +5.7 dB near
15 MHz with 8 mA sunk, +12.3 dB near 10.6 MHz with 8 mA sourced and +5.3 dB
with 2.5 mA sunk, and crossed 0 dB with its phase past -180 degrees where
the held-current transient oscillated. With no output current it stayed at
-2.9 dB.

2 After the mend
================

The table below gives the peak of each branch's return ratio above 10 kHz
and its frequency, from `make local` on commit 59052f4 (schematic).

=======  ========  ======================  ======================  ======================
Corner   Current   Cm1 to OUT1             Cm1 to CASP             Cm2 to CASN
=======  ========  ======================  ======================  ======================
tt       idle      -3.6 dB, 0.47 MHz       +1.1 dB, 0.45 MHz       +0.2 dB, 3.98 MHz
tt       2.5 mA    -2.0 dB, 0.56 MHz       +2.8 dB, 0.50 MHz       +31.2 dB, 7.08 MHz
tt       8 mA      -1.2 dB, 0.67 MHz       +3.5 dB, 0.60 MHz       +23.5 dB, 7.50 MHz
tt       -2.5 mA   -2.7 dB, 0.50 MHz       +2.2 dB, 0.47 MHz       +9.3 dB, 5.62 MHz
tt       -8 mA     -1.5 dB, 0.63 MHz       +3.3 dB, 0.56 MHz       +17.8 dB, 5.31 MHz
slow     idle      -3.7 dB, 0.38 MHz       +1.0 dB, 0.38 MHz       -0.8 dB, 3.35 MHz
slow     2.5 mA    -2.0 dB, 0.50 MHz       +2.7 dB, 0.45 MHz       +31.0 dB, 6.68 MHz
slow     8 mA      -1.9 dB, 0.53 MHz       +2.8 dB, 0.47 MHz       +22.4 dB, 7.50 MHz
slow     -2.5 mA   -2.5 dB, 0.45 MHz       +2.3 dB, 0.42 MHz       +10.0 dB, 5.01 MHz
slow     -8 mA     -2.0 dB, 0.50 MHz       +2.7 dB, 0.47 MHz       +17.0 dB, 5.31 MHz
fast     idle      -3.4 dB, 0.53 MHz       +1.4 dB, 0.50 MHz       -2.4 dB, 4.22 MHz
fast     2.5 mA    -2.8 dB, 0.60 MHz       +2.1 dB, 0.56 MHz       +24.0 dB, 7.94 MHz
fast     8 mA      -0.7 dB, 0.75 MHz       +4.2 dB, 0.67 MHz       +22.0 dB, 7.94 MHz
fast     -2.5 mA   -3.5 dB, 0.53 MHz       +1.2 dB, 0.53 MHz       +5.5 dB, 6.68 MHz
fast     -8 mA     -1.6 dB, 0.67 MHz       +3.3 dB, 0.63 MHz       +14.7 dB, 5.62 MHz
=======  ========  ======================  ======================  ======================

Both Cm1 branches now peak near 0.5 MHz, where the main loop crosses over,
and stay below 0 dB (OUT1) or a few dB above it (CASP) with their phase well
clear of -180 degrees. The Cm2 branch carries 5 to 31 dB near 5 to 8 MHz
once the output devices carry current. Its margin read at the lowest 0 dB
crossing is no verdict here, because this return ratio is taken with the
main and Cm1 loops closed and its phase passes through several turns. The
verdict comes from the held-current step at the same points and at 200 more
(doc/stability.rst), which shows no case above 1 mV.
