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
