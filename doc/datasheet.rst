latskew datasheet
=================

latskew is the two-way time-interleaved sampling front end of a 1 GS/s, 8-bit ADC on IHP SG13G2. Two identical channels sample a differential input on opposite phases of a 500 MHz clock, each holds its sample on a source follower for its sub-ADC, and a background loop removes the timing skew between them by stepping a delay line in channel B's clock path. You provide the clocks, the input, a 100 uA reference sink and the detector's sample stream, and the front end presents held samples to two 8-bit sub-ADC inputs.

.. image:: ti_core.png
   :alt: The drawn ti_core, the four sampling switches with their capacitors and both delay lines

Operation
---------

Channel A tracks while clkp is high and takes the even samples when clkp falls. Channel B tracks while clkn is high and takes the odd samples 1 ns later, when clkn falls. Each channel samples onto 150 fF of cap_cmim a side through a bootstrapped NMOS switch, and a PMOS source follower biased at about 1 mA a side drives the sub-ADC input while the channel holds. hold_a and hold_b are high while each channel holds and clock the sub-ADC inputs.

Each clock path runs through a current-starved delay cell. Its input NMOS returns to vss through a strong fixed NMOS in parallel with a weaker one whose gate, vctrl, comes from a 6-bit rppd resistor-string DAC. A higher code raises vctrl, adds current to the starved edge and makes the channel sample earlier. Channel A's DAC is tied to code 32 inside latskew, and channel B's code comes from the code pins.

Skew correction
---------------

The skew detector (rtl/skew_detector.sv) runs on a 125 MHz clock beside the sub-ADCs. On each clock it takes one triplet of sub-ADC codes, an even sample of channel A, the odd sample of channel B after it and the next even sample, and adds odd times (even_next - even_first) into a 29-bit sum. For an input below fs/2 the mean of that product is proportional to how late channel B samples, with a gain of about 3.7e-3 LSB^2 per fs per triplet at 488 MHz and full scale. Every 4096 triplets the detector steps channel B's code by one in the sign of the sum and clears it, so the code walks to the point where the skew is zero and then dithers about it.

Near Nyquist the detector's gain is small, and each decision carries about 300 fs of noise from the sub-ADC's own noise of 0.5 LSB rms. The code therefore wanders by a few steps about its target. Without that noise, a coherent tone's quantization error would leave dead bands several codes wide where the sum is exactly zero. An input above fs/2 reverses the detector's sign and drives the code to a rail. Drive the code pins from the detector's code output, and release the detector's reset once the sub-ADC codes are valid. Reset sets the code to 32.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.2 V, 1.14 to 1.26 V
   * - inp, inn
     - analog in
     - common mode 0.3 V, 0.5 Vppd differential full scale
   * - clkp, clkn
     - clock in
     - 500 MHz, rail to rail, opposite phases
   * - iref
     - analog in
     - sink 100 uA from this pin
   * - code5 to code0
     - digital in
     - channel B delay code, code5 the MSB, from the detector
   * - outap, outan, outbp, outbn
     - analog out
     - follower outputs, about 0.85 V common mode, to the sub-ADC inputs
   * - hold_a, hold_b
     - digital out
     - high while each channel holds, to clock the sub-ADC inputs

The detector's ports are listed in README.md under Skew detector.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - 0 to 100 C
   * - Sample rate
     - 1 GS/s, two channels at 500 MS/s
   * - Input
     - 0.5 Vppd full scale at 0.3 V common mode, first Nyquist zone, from 50 ohm differential
   * - Load
     - an 8-bit sub-ADC input per side, 150 fF sampled on its bottom plate while the channel holds
