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
     - scores of the principal components (scikit-learn PCA) of log10 |ID| over the training temperatures, each table holding every point of its sweep with VD > 0

Each output is least-squares terms in x, a line from three temperatures and a parabola from four, plus a Gaussian process (scikit-learn GaussianProcessRegressor) of what the terms leave. The kernel is a constant times a Matern kernel (nu = 2.5) plus a white-noise term, the outputs are normalised, and the hyperparameters are searched from random_state 0 with two restarts. The length scale is held at 1.0 or more in x, against a span of 1.78 from -40 C to 125 C, because shorter scales fitted seven points exactly and fell back to the mean between them. Subthreshold current is exponential in 1/T, so the terms carry most of log10 ID and the process only the bend. The scores of one table share one process. In trial fits, a constant mean with length scales down to 0.1 missed the unseen ID tables by up to 2.1 times the bound (on sweeps from -0.5 V), a line in x with the present length scales by up to 1.13 times, and the parabola kept within 0.64 of it.

The number of components of a table is chosen by the error of the tables left out. Each inner training temperature is left out in turn and predicted from the others, once for each number of trailing components dropped, and the count with the least worst error is kept (the fewest dropped of equal errors). The left-out fits reuse the kernel hyperparameters of the fit on every component, which saves their search. The end temperatures are never left out, because the surrogate is not used outside them. A count whose own training tables are rebuilt worse than 0.1 of the bound is not taken, since no temperature can come closer than that. k training tables with k - 1 components reproduce themselves, so only a left-out table can judge the count.

Training
--------

The grid holds -40 C to 125 C in 5 C steps and 27 C, 35 temperatures. Training starts from the three sweep temperatures (-40, 27 and 125 C), whose requests ``umfit sweep`` has already run and cached. Each round adds one temperature to every corner and geometry that is still training, as one request to the session that holds that corner and geometry's circuit, so a round loads no models. The temperature is the grid point, not yet trained on, whose predicted standard deviation is largest relative to its tolerance, over the six devices, their five figures and every table point. Before the new temperature joins the training set, its sweep is extracted and compared with the surrogate's prediction. Training of that corner and geometry stops when the worst error is within a third of every bound, or when 7 temperatures (one fifth of 35, rounded down) have been spent.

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

Each corner and geometry is stored as ``build/surrogate/devices/CORNER_GEOMETRY.json`` (training temperatures, rounds, fitted hyperparameters, component counts and the cache key of every training request) and ``.npz`` (the training values and tables). Loading restores the models from the stored hyperparameters without a search. ``umfit check`` refuses a surrogate whose training requests no longer render to the keys it stored, so a change in deck rendering never reaches the checks through a stale surrogate (design review, finding 20).

Validation
----------

``umfit check`` sweeps every device at -33, -7, 18, 47, 73, 98 and 117 C, a request a temperature on each corner and geometry's circuit, extracts the parameters by the method of doc/extraction.rst, and compares the surrogate with them and with every table point. Every miss fails the check and CI. A miss is never listed as pending (finding 7). ``build/surrogate/devices/validation.csv`` holds every comparison, and ``build/plots/surrogate_DEVICE.png`` draws VTH, n and I_leak against temperature with the training points and the validation points marked.

The planted fault ``tests/faults/lvt_substitution.patch`` trains the nfet_01v8_lvt surrogate on the sweeps of nfet_01v8. Its ``[[fault]]`` entry rebuilds the surrogate with ``make surrogate`` in signoff's copy and runs ``make check``, which must print a VTH miss of nfet_01v8_lvt.

Cost
----

Each corner and geometry is one circuit, which an ngspice session loads once (7 to 12 CPU seconds), and each temperature is one request to it (about 0.5 s for the six devices' sweeps). ``umfit fit --devices --full-grid`` trains the surrogate on a fresh cache, then sweeps all 35 grid temperatures of every corner and geometry on a cache and a pool of their own, so that both sides pay their own model loads in one run. It is not part of CI. The run of 2026-12-20 on this machine (6 workers) gave these figures.

.. list-table::
   :header-rows: 1

   * - side
     - temperature sweeps
     - model loads
     - ngspice CPU time (s)
   * - surrogate, 7 of 35 temperatures for each corner and geometry
     - 70
     - 10
     - 133 (95 loading)
   * - full grid
     - 350
     - 16
     - 317 (142 loading)

The surrogate spent 0.42 of the full grid's ngspice CPU time. The full grid loaded six circuits a second time, because idle workers took over part of the longest queues (doc/characterisation.rst, Simulation). Before the sessions, when every round was a deck of its own that loaded the models, the surrogate cost 355 ngspice CPU seconds in 50 decks against 165 for the full grid (design review, finding 27). The Gaussian-process fits now take most of the surrogate's time: 160 s of wall time in that run against 133 ngspice CPU seconds spread over 6 workers. At the 28 grid temperatures that each corner and geometry never saw, the surrogate kept every figure and table point within 0.78 of its bound (13440 figures and tables).

Results
-------

The tables below come from ``umfit fit --devices --tables doc/surrogate_tables.rst`` on 2026-12-20, after ``umfit sweep`` and ``umfit extract``. Five short decks stopped at the budget of 7 temperatures and five long decks within a third of every bound, and every one of the 3360 validation figures and tables lies within its bound, the worst at 0.64.


.. include:: surrogate_tables.rst
