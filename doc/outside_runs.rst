Runs outside CI
===============

Crossings of the ranges
-----------------------

.. crossings begin
.. crossings end

Code sweep of the stage
-----------------------

.. sweep begin

Made by ``make outside-sweep`` on revision eb8757a-dirty, from the schematic.

ss_hot, VDD 1.08 V

.. csv-table::
   :header: "Code", "Drain peak (V)", "Peak over VDD", "Output power (dBm)", "PAE (%)", "Drain efficiency (%)"

   "0", "2.162", "2.002", "5.92", "17.21", "28.39"
   "1", "2.14", "1.981", "5.981", "17.57", "29.16"
   "2", "2.116", "1.96", "6.041", "17.95", "29.99"
   "3", "2.094", "1.938", "6.078", "18.23", "30.62"
   "4", "2.07", "1.917", "6.137", "18.65", "31.52"
   "5", "2.05", "1.898", "6.154", "18.83", "32.01"
   "6", "2.03", "1.879", "6.173", "19.05", "32.54"
   "7", "2.01", "1.861", "6.177", "19.16", "32.9"
   "8", "1.989", "1.842", "6.21", "19.5", "33.68"
   "9", "1.972", "1.826", "6.2", "19.54", "33.88"
   "10", "1.954", "1.809", "6.19", "19.6", "34.09"
   "11", "1.938", "1.794", "6.171", "19.57", "34.17"
   "12", "1.923", "1.78", "6.161", "19.64", "34.38"
   "13", "1.908", "1.767", "6.133", "19.56", "34.33"
   "14", "1.892", "1.752", "6.106", "19.5", "34.29"
   "15", "1.878", "1.739", "6.072", "19.37", "34.13"

ff_cold, VDD 1.32 V

.. csv-table::
   :header: "Code", "Drain peak (V)", "Peak over VDD", "Output power (dBm)", "PAE (%)", "Drain efficiency (%)"

   "0", "3.261", "2.47", "10.93", "24.86", "36.77"
   "1", "3.228", "2.446", "10.95", "25.27", "37.63"
   "2", "3.202", "2.426", "10.97", "25.71", "38.56"
   "3", "3.173", "2.404", "10.98", "26.03", "39.31"
   "4", "3.138", "2.377", "11", "26.5", "40.33"
   "5", "3.105", "2.352", "11", "26.74", "40.95"
   "6", "3.078", "2.332", "11", "27.01", "41.62"
   "7", "3.053", "2.313", "10.99", "27.18", "42.11"
   "8", "3.018", "2.286", "10.99", "27.56", "43.02"
   "9", "2.992", "2.266", "10.98", "27.64", "43.36"
   "10", "2.963", "2.244", "10.97", "27.74", "43.71"
   "11", "2.936", "2.224", "10.95", "27.76", "43.92"
   "12", "2.914", "2.208", "10.93", "27.86", "44.26"
   "13", "2.893", "2.192", "10.91", "27.83", "44.35"
   "14", "2.871", "2.175", "10.89", "27.81", "44.43"
   "15", "2.849", "2.158", "10.87", "27.73", "44.41"

.. sweep end

Late start at ss_cold
---------------------

.. late begin
.. late end

Calibrated code at reltol 1e-4
------------------------------

.. reltol begin
.. reltol end

Mismatch at ff_cold
-------------------

.. mismatch-det begin
.. mismatch-det end

.. mismatch-top begin
.. mismatch-top end
