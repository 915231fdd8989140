Design review
=============

The plan of Comla was reviewed against the specification before any design work. Each finding below was worked as a concrete failing case, and the plan was fixed before the cells were drawn up. No limit was eased. The table keeps each finding by its number in the review record, the fix that the design carries, and the bench that covers it. The figures in the last column come from the schematic, from one run of ``signoff run signoff/comla.toml`` or from ``signoff sim signoff/comla.toml BENCH --corner CORNER``, at the corner named. Nothing is drawn yet, so no figure is from an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The knee was taken at the idle current. The collector is lowest at the current peak, where 132 ohm of emitter and collector resistance per emitter (151 ohm at wcs) raise the knee by about 0.18 V, so the output 1 dB point fell to about 1 dBm and the load-pull optimum moved 32% from the hand value.
     - serious
     - The device bench measures the knee at the top of the current swing on a load line, and the swing ratio at 1 dB compression. The array is sized from those figures at 1.0 mA per emitter, which keeps the peak current under the model's 3 mA.
     - device bench (tt: peak-fT current 2.60 mA, knee 0.43 V, swing ratio 2.07; slow_cold: 2.43 mA, 0.44 V, 2.00); drive at slow_cold (3.31 dBm); loadpull (25.6 ohm against 25.8 ohm, 0.8%)
   * - DR2
     - The coil loss resistor was in series and carried the collector current, dropping 50 to 90 mV of headroom.
     - serious
     - The coil model has the metal's DC resistance in series and a parallel resistor for the rest of the loss, with Q = 15 at 60 GHz. The load line subtracts the coil DC drops.
     - idle prints the output collector-emitter voltage (0.998 V at tt, 0.948 V at slow_cold); drive at slow_cold (3.31 dBm); sparam K at fast_cold from 1 GHz (1.79)
   * - DR3
     - The budget charged the references at 1.0 V, but the iref pins sit near 1.5 V and the helpers draw from vddl.
     - serious
     - Every bench that reports power charges each reference at its pin voltage and the helpers at vddl.
     - idle and drive print each supply's power (tt: 24.8 mW, of which vcc 21.8 mW, vddl 0.17 mW, iref1 1.37 mW, iref2 1.38 mW); pae at every corner
   * - DR4
     - The cascade split used a second-stage gain that the gain budget did not contain, so the driver was too small at slow_hot.
     - serious
     - G2 runs from the driver collector to the output collector and includes the interstage loss. The driver is sized for a ratio of 3 at slow_hot.
     - drive at slow_hot (3.10 dBm); interstage G2 7.7 dB at tt and 6.2 dB at slow_hot
   * - DR5
     - Without an interstage network the driver saw the output array's input (20 to 28 ohm) instead of its load line.
     - serious
     - A low-pass L section (shunt cap_cmim at the driver collector, Lc1 as feed, series Ls1), with the unit coupling capacitors and base resistors of the output array as part of the network. It presents about 16 ohm rather than the driver's load line, so the driver sets the compression. This stays open for the next pass (design notes, cascade split).
     - interstage at the driver collector: 15.6 − j5.4 ohm at tt, 13.3 − j4.4 ohm at slow_hot; sparam s21 12.5 dB at slow_hot
   * - DR6
     - The stage current follows the bias line through each base's ballast and coupling capacitor, which filters ringing, so an unstable bias loop could pass the bias_step bench.
     - serious
     - bias_step takes the overshoot of each reference collector current and each bias line as well as each stage current, and prints the worst.
     - bias_step (5.7% at tt, 10.7% at fast_cold)
   * - DR7
     - npn13G2 self-heating stalls at exactly zero current in the cold, so a power-up from zero gives no figure, and a short run measures gain while the bias still settles.
     - serious
     - func starts from a standing bias of 5%, ramps with 1 ns edges, settles for 15 ns and then applies the tone.
     - func (16.5 dB at tt, 14.0 dB at slow_cold, 20.0 dB at fast_cold); a start from zero is a crossing run outside CI
   * - DR8
     - The reference unit ran hotter than the array because its collector sat at the iref pin voltage.
     - minor
     - An rppd from the iref pin to the reference collector brings the reference's collector-emitter voltage near the array's.
     - idle iout_ma against 16 times the current into iref2: +1.1% at tt, −0.8% at slow_cold, +4.5% at fast_hot, so the 2% aim is missed at fast_hot
   * - DR9
     - A 3 ns drive transient measured a bias still drifting with the 5 ns thermal time constant.
     - minor
     - drive runs 15 ns and measures the last 1 ns. The window before it must agree within 0.05 dB, or the measurement fails.
     - drive prints both windows (W1 and W2 agree within 0.001 dB at tt)
   * - DR10
     - The array's bus inductance (11 to 50 pH) is not extracted by Magic.
     - minor
     - col and emit ports sit at the centre of the row, and the drawn bus and strap enter netlist/comla.spice as coils.
     - sparam and drive at slow_hot and fast_cold after layout (not drawn yet)
