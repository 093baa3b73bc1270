======================
Lair-rx design notes
======================

1 Design failures
=================

Each failure met while the first lane was built is listed with its cause and fix. Figures are from the schematic (transistor decks in ngspice 45 with the kit's models) unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Block
     - Failure and cause
     - Fix
   * - channel
     - The first ladder fit was a factor of 2 off, because the delay taken out at the 1 THz limit left up to 5 rad of phase in band.
     - The line delay is scanned between its 1 THz and 25 GHz values and fitted with the ladder.
   * - channel
     - The image-parameter arccosh jumped between branches, and the cell targets jumped with it.
     - The branch nearest the line's own propagation exponent is taken.
   * - channel
     - Points up to 100 GHz pulled the fit off in band.
     - The fit runs from 10 kHz to 30 GHz, with its weight rolled off above 20 GHz.
   * - channel
     - The first ladder had 992 elements, and a 40 ns transient of the channel alone took 16.9 s.
     - Pole frequencies are fitted too, with 2 to 4 branches an arm and 4 host cells. The ladder has 294 elements and the same transient takes 2.8 s.
   * - channel
     - Dropping small branches from the fixed-pole fit raised the error from 0.04 to 0.5 dB, and a 1e-26 ohm connector resistor made the matrix stiff.
     - Only elements under 1e-4 ohm or 1 nS are dropped.
   * - channel
     - The FFT reference pulse shifted by about 2%, because its DC bin is 0 behind the coupling capacitors.
     - That bin takes the magnitude of S21 at 1 MHz.
   * - ctle
     - The first pass peaked at 4.4 GHz, because Nx=4 devices loaded both stage outputs with collector and Miller capacitance.
     - Nx=2 in both stages and Nx=1 in the low-frequency pair.
   * - ctle
     - The HF stage's DC boost was about 3 dB short of the element values and moved with corner, because the NMOS tail's output resistance (1.6 to 2.1 kohm) sat across the 1.2 kohm degeneration.
     - The degeneration was raised to 1900 ohm. About 0.5 dB of corner spread remains.
   * - ctle
     - With a MIM peaking capacitor the peak spread from 4.8 to 6.9 GHz, because rppd and MIM move the same way by 10%.
     - Thick-oxide PMOS gate capacitors to VCC, whose oxide moves against the resistors. The peak now spans 5.26 to 6.62 GHz.
   * - ctle
     - A shelf made by a degenerated pair needed about 30 pF and switches of a few ohms, because the shelf stage runs at low impedance.
     - A pair fed through a 120 MHz low-pass subtracts at the outputs, and GLF switches its high-impedance degeneration.
   * - ctle
     - A 1.2 V code cannot turn on an NMOS at the degeneration nodes (0.55 to 1.1 V).
     - Thick-oxide switches with gates taken to VCC by per-bit level shifters, placed at the segment midpoints so their capacitance adds no peaking.
   * - ctle bench
     - A peak found at the edge of the sweep would give a false figure.
     - The deck computes its figures from vectors and withholds them with an error line when the peak lands at either end of the sweep.

2 Attempts on unmet rows
========================

A row still missed stays on the pending list with its best figure. Each attempt is recorded below with what was changed and the figure it gave.

.. list-table::
   :header-rows: 1
   :widths: 15 10 45 30

   * - Row
     - Attempt
     - Change
     - Figure (run)
