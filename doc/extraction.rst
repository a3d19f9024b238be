Device parameters
=================

umfit sweeps the six sky130_fd_pr devices in ngspice and extracts their compact parameters by the method of the report Variability Characterization of Imaging Readout Integrated Circuits in Deeply Scaled CMOS. The threshold voltage is the x-intercept of a linear fit to the above-threshold region of ID against VG, the leakage is the subthreshold characteristic extrapolated to VGS = 0, and leakage and slope factor are drawn against inverse temperature as an Arrhenius plot (Section 4.2.2 and its Fig. 4.12). The slope factor is the m of the report's drain leakage model (Section 2.3.2, Eq. 2.4).

Sweeps
------

.. list-table::
   :header-rows: 1

   * - device
     - short W/L (um)
     - long W/L (um)
     - VDD (V)
     - linear VD (V)
     - gate sweep (V)
   * - sky130_fd_pr__nfet_01v8
     - 0.65/0.15
     - 5/1
     - 1.8
     - 0.05
     - -1.0 to 1.8
   * - sky130_fd_pr__nfet_01v8_lvt
     - 0.65/0.15
     - 5/1
     - 1.8
     - 0.05
     - -1.0 to 1.8
   * - sky130_fd_pr__pfet_01v8
     - 1/0.15
     - 5/1
     - 1.8
     - 0.05
     - -1.0 to 1.8
   * - sky130_fd_pr__pfet_01v8_hvt
     - 1/0.15
     - 5/1
     - 1.8
     - 0.05
     - -1.0 to 1.8
   * - sky130_fd_pr__pfet_01v8_lvt
     - 1/0.35
     - 5/1
     - 1.8
     - 0.05
     - -1.0 to 1.8
   * - sky130_fd_pr__nfet_g5v0d10v5
     - 0.75/0.5
     - 5/1
     - 5.0
     - 0.1
     - -1.0 to 5.0

The short geometries of nfet_01v8 and pfet_01v8_hvt are those of the cells' transistors, and pfet_01v8_lvt has no model below L = 0.35 um. PMOS biases and currents are given as magnitudes.

Each process corner (tt, ff, ss, sf, fs) has two decks (``umfit/decks/devices.sp``), one for the six short devices and one for the six long ones, so that a geometry without a model fails its own deck and no other. A deck loads ``libs.tech/combined/sky130.lib.spice`` once and loops over temperature with ``option temp`` and over bias with ``alter``. The 1.8 V devices share one gate and one drain source, the PMOS through inverting VCVS copies, and each device has its own zero-volt ammeter in its drain. The 5 V device has a gate and a drain source of its own in the same deck (design review, finding 24). At each temperature the deck sweeps ID-VG at the linear VD and at VD = VDD in 5 mV steps, and ID-VD in 10 mV steps at five gate voltages from 0.3 VDD to VDD. The gate starts at -1.0 V, in reverse bias, so that a decade of subthreshold current lies below VTH even at 125 C (findings 6 and 25).

The decks set gmin to 1e-17 S and abstol to 1e-18 A. At ngspice's default gmin of 1e-12 S each junction carries 1.8 pA at 1.8 V, far above the off current of the long devices at -40 C, and with the default abstol of 1e-12 A the current of nfet_01v8 5/1 at -40 C and 0.24 V came out 1.4% low (4.92 pA against 4.99 pA).

``umfit sweep`` writes ``build/sweeps/CORNER.npz`` for the default temperatures of -40, 27 and 125 C (``--temps=-40,27,125``). The ten decks took 46 s on 2 cores in the CI run of 2026-12-20 on a clean clone, about 7 s of ngspice each and 5 s of that the model load.

Extraction
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - definition
     - accepted when
   * - VTH
     - x-intercept of a least-squares line through ID-VG at the linear VD, over the contiguous points around the peak of gm whose gm is at least 90% of that peak, less VD/2
     - at least 5 points, R^2 >= 0.995, VTH inside the sweep
   * - gm_max
     - peak of dID/dVG at the linear VD
     - peak not at a sweep end
   * - n
     - S / (ln 10 kT/q), with S the inverse slope of log10 ID against VG at VD = VDD over the steepest window below VTH in which ID rises one decade
     - R^2 >= 0.999, 1 <= n <= 3, such a window exists and does not start at the first sweep point
   * - I_leak
     - the subthreshold line at VGS = 0, VD = VDD, written beside the simulated ID at VGS = 0
     - its line accepted
   * - I_on
     - ID at VGS = VDS = VDD
     - point present
   * - dVTH/dT, dn/dT
     - slopes of least-squares lines against temperature
     - every temperature accepted
   * - E_a
     - activation energy from ln I_leak against 1/kT
     - every temperature accepted

Each window of the slope fit starts at a sweep point and ends at the first point one decade above it. The fitted slopes of successive windows rise and fall along VG, and each local peak is a candidate. Of the peaks within 5% of the steepest, the one nearest VGS = 0 is taken, because I_leak is that line evaluated at VGS = 0 (finding 26). The short PMOS at VD = VDD show two such peaks, one just above the off-state floor and one below strong inversion, and taking the steeper alone made I_leak of pfet_01v8 1/0.15 at ff jump 2.7 times between -40 C and -35 C. A window that starts at the first sweep point is rejected, since a steeper one may lie below the sweep. Two peaks of gm, or two windows, whose values differ by less than one part in 1e9 count as equal, and the first along VG is taken, because rounding in the derivative and the fit would otherwise decide.

``umfit extract`` writes every accepted value to ``build/params.csv``, one row per device, geometry, corner and temperature with the temperature coefficients repeated on each row, and leaves a rejected field empty. It ends with a table of every fit that was not accepted (device, geometry, corner, temperature, parameter, reason) and exits with status 1 when that table has a row. ``build/plots/idvg_DEVICE_CORNER.png`` shows the ID-VG curves on a log scale with VTH and the fitted decade marked, and ``build/plots/arrhenius_DEVICE_CORNER.png`` shows I_leak, the simulated ID at VGS = 0 and n against 1000/T.

Note that the extrapolated leakage of the long PMOS falls far below the simulated current at VGS = 0, which a junction current of about 0.2 pA holds up (pfet_01v8 5/1 at tt -40 C: 5e-23 A extrapolated, 0.2 pA simulated). The report uses the extrapolation for the same reason, since its measurement floor hides the channel current (Section 4.2.2).

Checks
------

``umfit check`` (and ``make check``, which also runs ``tests/test_extract.py``) compares the extraction with two second simulations whose decks the check writes itself, not from ``devices.sp`` and not through the deck rendering.

.. list-table::
   :header-rows: 1

   * - check
     - deck
     - bound
   * - extracted VTH of every device and geometry at tt 27 C against BSIM4's operating-point vth
     - each device alone at the linear VD and VGS = VDD/2
     - 50 mV
   * - I_on of every device, geometry, corner and temperature
     - each device alone at VGS = VDS = VDD
     - 5%

The VTH bound comes from the spread of the two definitions. Ten of the twelve device and geometry pairs agree within 32 mV. pfet_01v8_lvt does not (finding 23), and its two pairs stand in signoff/pending with their measured difference. A failed sweep deck is named and its values are left out of the comparison, so the remaining decks are still judged.

The project's faults are planted by signoff's ``[[fault]]`` entries, each a patch in ``tests/faults`` applied to a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
   * - deck temperature in kelvin where ngspice expects Celsius
     - signoff's arcs check on the rebuilt library, and VTH against BSIM4's vth (nfet_01v8 0.65/0.15 at tt 27 C reads 182.6 mV low)
   * - W and L exchanged in ``devices.sp``
     - I_on of the long devices against the DC deck (nfet_01v8 5/1 at tt 27 C reads 27.75 uA against 685.4 uA); the five short decks fail for lack of a model and are listed
   * - VTH taken as the VG at the peak of gm
     - ``test_threshold_at_a_known_intercept``, and VTH against BSIM4's vth (nfet_01v8 0.65/0.15 at tt 27 C reads 195.4 mV high)

The figures in the last column come from ``make check`` on patched copies of the working tree on 2026-12-20.

Results
-------

The tables below are generated by ``umfit extract --tables doc/extraction_tables.rst`` and ``umfit check --tables doc/device_checks_tables.rst``, and each file names the date and the ngspice version of its run.

.. include:: extraction_tables.rst

.. include:: device_checks_tables.rst

Comparison at 78 K
------------------

The report measured a rise in VTH of about 12% for most device types from 300 K to 78 K (Section 4.2.2). The models are qualified from -40 C to 125 C, and 78 K (-195 C) lies far outside that range, so the last table above extrapolates them. Each figure comes from the least-squares line of VTH against temperature at tt over -40, 27 and 125 C, evaluated at 300 K and 78 K. The line gives a rise of 18% to 63%, larger than the report's in every device, and it is a comparison only. The report's devices are of another process (28 nm bulk CMOS), and nothing in the kit's models claims a linear VTH below -40 C.
