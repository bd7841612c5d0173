Design failures
===============

Each entry is a failure met while designing latskew, with its cause and the fix that was taken.

Slow track-start chain
----------------------

The first switch driver used inverters of 1 um and 0.5 um in the non-overlap delay. Every stage of the track-start path took 60 to 100 ps, and a channel's switch closed 328 ps after the other had opened (``vdl`` bench, typical, schematic). The delay inverters were widened to 2 um and 4 um. The non-overlap time still stays far above the 15 ps it needs, because the bootstrap switch itself takes about 130 ps to raise its gate.

Delay-line jitter over 60 fs
----------------------------

With a 4 um fixed NMOS and an 8 um input NMOS, the delay cell's estimate was 79 to 88 fs at typical. The edge current was too small for the capacitance on the cell output. The NMOS path was first widened by half (12 um input, 6 um fixed, 2 um trimmed), which brought the estimate to 46 to 52 fs at typical and 52 to 58 fs at slow_cold (``jitter`` bench, schematic). That left too little margin, so the path was widened once more (16 um input, 8 um fixed, 2.7 um trimmed). The trimmed device went from a quarter to a third of the fixed width to keep the range near 5 ps.

Maximum time step of the long runs
----------------------------------

With the trapezoidal rule, a 256-sample run at a 20 ps maximum step gave SFDR 3.5 dB lower and SNDR 1.3 dB lower than at 5 ps. Gear integration at 20 ps agrees with the trapezoidal rule at 5 ps within 0.3 dB, so every simulation runs with ``method=gear``.
