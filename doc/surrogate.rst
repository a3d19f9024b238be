Device surrogate
================

The device surrogate predicts the extracted parameters and the three ID tables of every device, geometry and process corner at any temperature from -40 C to 125 C. It holds one model for each of the 60 device, geometry and corner combinations, over x = 1000/T with T in kelvin, and it is trained on at most 7 of the 35 grid temperatures. ``umfit fit --devices`` trains it and writes ``build/surrogate/devices/``, and ``umfit check`` judges it against direct sweeps at seven temperatures that are not on the grid.

Model
-----

.. list-table::
   :header-rows: 1

   * - output
     - fitted as
   * - VTH, n, gm_max
     - the extracted value
   * - I_leak, I_on
     - the natural logarithm of the extracted value
   * - ID-VG at the linear VD, ID-VG at VDD, ID-VD at the five gate voltages
     - scores of the principal components (scikit-learn PCA) of log10 |ID| over the training temperatures, one table per point of the sweep with VD > 0

Each output is least-squares terms in x, a line from three temperatures and a parabola from four, plus a Gaussian process (scikit-learn GaussianProcessRegressor) of what the terms leave. The kernel is a constant times a Matern kernel (nu = 2.5) plus a white-noise term, the outputs are normalised, and the hyperparameters are searched from random_state 0 with two restarts. The length scale is held at 1.0 or more in x, against a span of 1.78 from -40 C to 125 C, because shorter scales fitted seven points exactly and fell back to the mean between them. Subthreshold current is exponential in 1/T, so the terms carry most of log10 ID and the process only the bend. The scores of one table share one process.

The number of components of a table is chosen by the error of the tables left out. Each inner training temperature is left out in turn and predicted from the others, once for each number of trailing components dropped, and the count with the least worst error is kept (the fewest dropped of equal errors). The end temperatures are never left out, because the surrogate is not used outside them. A count whose own training tables are rebuilt worse than 0.1 of the bound is not taken, since no temperature can come closer than that. k training tables with k - 1 components reproduce themselves, so only a left-out table can judge the count.

Training
--------

The grid holds -40 C to 125 C in 5 C steps and 27 C, 35 temperatures. Training starts from the three sweep temperatures (-40, 27 and 125 C), whose decks ``umfit sweep`` has already run. Each round adds one temperature to every corner and geometry that is still training, in one deck of the six devices that loads the models once. The temperature is the grid point, not yet trained on, whose predicted standard deviation is largest relative to its tolerance, over the six devices, their five figures and every table point. Before the new temperature joins the training set, its sweep is extracted and compared with the surrogate's prediction. Training of that corner and geometry stops when the worst error is within a third of every bound, or when 7 temperatures (one fifth of 35, rounded down) have been spent.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
   * - VTH
     - 5 mV
   * - n
     - 0.02
   * - I_on
     - 5%
   * - I_leak
     - 5% or 5 pA, whichever is larger
   * - gm_max
     - 5%
   * - every point of the three ID tables with VD > 0
     - 5% or 5 pA, whichever is larger

The bound on gm_max is the project's own, since the specification sets none. For a table point the tolerance of the standard deviation is the bound at the predicted current, so points below 100 pA are held to 5 pA.

Each corner and geometry is stored as ``build/surrogate/devices/CORNER_GEOMETRY.json`` (training temperatures, rounds, fitted hyperparameters, component counts and the cache key of every training deck) and ``.npz`` (the training values and tables). Loading restores the models from the stored hyperparameters without a search. ``umfit check`` refuses a surrogate whose training decks no longer render to the keys it stored, so a change in deck rendering never reaches the checks through a stale surrogate (design review, finding 20).

Validation
----------

``umfit check`` sweeps every device at -33, -7, 18, 47, 73, 98 and 117 C, one deck per corner and geometry, extracts the parameters by the method of doc/extraction.rst, and compares the surrogate with them and with every table point. Every miss fails the check and CI. A miss is never listed as pending (finding 7). ``build/surrogate/devices/validation.csv`` holds every comparison, and ``build/plots/surrogate_DEVICE.png`` draws VTH, n and I_leak against temperature with the training points and the validation points marked.

The planted fault ``tests/faults/lvt_substitution.patch`` trains the nfet_01v8_lvt surrogate on the sweeps of nfet_01v8. Its ``[[fault]]`` entry rebuilds the surrogate with ``make surrogate`` in signoff's copy and runs ``make check``, which must print a VTH miss of nfet_01v8_lvt.

Results
-------

.. include:: surrogate_tables.rst
