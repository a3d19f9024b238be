import csv
import json
import math
import warnings
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from sklearn.decomposition import PCA
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from threadpoolctl import threadpool_limits

from .cache import deck_key
from .devices import DEVICES, GEOMETRIES, drain_voltages, gate_voltages, output_gates, run_decks, sweep_deck
from .extract import KELVIN, TIE, extract, first_of_largest
from .kit import PROCESSES, check_temperature
from .pool import Processes

# full grid, start and validation temperatures (C)
GRID = tuple(sorted({float(value) for value in range(-40, 126, 5)} | {27.0}))
START = (-40.0, 27.0, 125.0)
VALIDATION = (-33.0, -7.0, 18.0, 47.0, 73.0, 98.0, 117.0)
BUDGET = len(GRID) // 5
STOP_SHARE = 1.0 / 3.0
REBUILT_SHARE = 0.1

# bounds on the predicted figures
VTH_BOUND = 0.005
N_BOUND = 0.02
CURRENT_SHARE = 0.05
CURRENT_FLOOR = 5e-12

SEED = 0
RESTARTS = 2

SCALARS = ("vth", "n", "i_leak", "i_on", "gm_max")
LOGARITHMIC = ("i_leak", "i_on")
TABLES = ("linear", "saturation", "output")

FIGURES = {"vth": "VTH", "n": "n", "i_leak": "I_leak", "i_on": "I_on", "gm_max": "gm_max",
           "linear": "ID-VG at the linear VD", "saturation": "ID-VG at VDD", "output": "ID-VD"}
BOUNDS = {"vth": "5 mV", "n": "0.02", "i_leak": "5% or 5 pA", "i_on": "5%", "gm_max": "5%",
          "linear": "5% or 5 pA", "saturation": "5% or 5 pA", "output": "5% or 5 pA"}


class SurrogateError(ValueError):
    pass


def inverse_temperature(celsius):
    return 1000.0 / (np.asarray(celsius, dtype=float) + KELVIN)


# bounds and errors

def current_bound(current):
    return np.maximum(CURRENT_SHARE * np.abs(current), CURRENT_FLOOR)


def scalar_bound(name, value):
    if name == "vth":
        return VTH_BOUND
    if name == "n":
        return N_BOUND
    if name == "i_leak":
        return float(current_bound(value))
    if name in ("i_on", "gm_max"):
        return CURRENT_SHARE * abs(value)
    raise KeyError(f"unknown figure {name!r}")


def scalar_share(name, predicted, simulated):
    """Error of a predicted figure as a share of its bound, the bound taken at the simulated value."""
    return abs(predicted - simulated) / scalar_bound(name, simulated)


def table_shares(predicted, simulated):
    """Error of each predicted current as a share of 5% or 5 pA of the simulated one, whichever is larger."""
    predicted, simulated = np.asarray(predicted, dtype=float), np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape:
        raise SurrogateError(f"table of {predicted.shape} points against {simulated.shape}")
    return np.abs(predicted - simulated) / current_bound(simulated)


# training data

@dataclass
class Sample:
    """Figures and tables of one device, geometry and corner at one temperature; currents as magnitudes."""
    temperature: float
    scalars: dict
    tables: dict


def table_currents(sweep):
    """The three ID tables, ID-VD without its VD = 0 column."""
    return {
        "linear": np.asarray(sweep.linear, dtype=float),
        "saturation": np.asarray(sweep.saturation, dtype=float),
        "output": np.asarray(sweep.output, dtype=float)[:, 1:].ravel(),
    }


def sample(extraction):
    sweep = extraction.sweep
    missing = [name for name in SCALARS if extraction.values.get(name) is None]
    if missing:
        raise SurrogateError(f"{sweep.label}: {', '.join(missing)} not accepted, so the point cannot train or "
                             f"judge a surrogate")
    tables = table_currents(sweep)
    for name, values in tables.items():
        if not np.all(values > 0):
            raise SurrogateError(f"{sweep.label}: {name} table holds a current that is not positive")
    return Sample(sweep.temperature, {name: float(extraction.values[name]) for name in SCALARS}, tables)


# one figure against temperature

def trend(x, count):
    """Least-squares terms in x = 1000/T: a line from three temperatures, a parabola from four."""
    if count >= 4:
        return np.column_stack([np.ones_like(x), x, x ** 2])
    return np.column_stack([np.ones_like(x), x])


def kernel():
    # length scales below 1.0 in 1000/T (the range spans 1.78) fitted seven points exactly and fell back to
    # the mean between them, so the search stays above it
    return (ConstantKernel(1.0, (1e-3, 1e3)) * Matern(2.0, (1.0, 100.0), nu=2.5)
            + WhiteKernel(1e-6, (1e-10, 1e-2)))


class Curve:
    """Figures against x = 1000/T: least-squares terms in x and a Gaussian process of what they leave.

    Subthreshold current is exponential in 1/T, so the terms carry most of log ID and the process only the
    bend. values holds one column a figure; theta restores fitted hyperparameters without a search.
    """

    def __init__(self, temperatures, values, theta=None):
        x = inverse_temperature(temperatures)
        values = np.asarray(values, dtype=float)
        single = values.ndim == 1
        values = values[:, None] if single else values
        if values.ndim != 2 or values.shape[0] != x.size or not np.all(np.isfinite(values)):
            raise SurrogateError(f"values of shape {values.shape} for {x.size} temperatures, or a non-finite value")
        self.single = single
        self.count = x.size
        design = trend(x, self.count)
        self.terms, *_ = np.linalg.lstsq(design, values, rcond=None)
        residual = values - design @ self.terms

        if theta is None:
            process = GaussianProcessRegressor(kernel(), normalize_y=True, n_restarts_optimizer=RESTARTS,
                                               random_state=SEED)
        else:
            process = GaussianProcessRegressor(kernel().clone_with_theta(np.asarray(theta, dtype=float)),
                                               normalize_y=True, optimizer=None)

        # a length scale at its bound is no fault here, since every fit is judged on simulated points
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", ConvergenceWarning)
            process.fit(x[:, None], residual)
        self.process = process

    @property
    def theta(self):
        return self.process.kernel_.theta.tolist()

    def predict(self, temperatures):
        """Mean and standard deviation, one row a temperature (one value a temperature for a single figure)."""
        x = inverse_temperature(np.atleast_1d(temperatures))
        mean, deviation = self.process.predict(x[:, None], return_std=True)
        mean = mean.reshape(x.size, -1) + trend(x, self.count) @ self.terms
        deviation = deviation.reshape(x.size, -1)
        if self.single:
            return mean[:, 0], deviation[:, 0]
        return mean, deviation


def stacked(currents):
    """Tables of one kind over temperature as one array, refusing tables of unequal length."""
    try:
        return np.asarray(currents, dtype=float)
    except ValueError as error:
        raise SurrogateError(f"tables of unequal length ({error})") from error


class Table:
    """Principal components of log10 |ID| over the training temperatures; one Curve carries their scores."""

    def __init__(self, temperatures, currents, components, theta=None):
        logs = np.log10(stacked(currents))
        if logs.ndim != 2 or logs.shape[0] != len(temperatures):
            raise SurrogateError(f"tables of shape {logs.shape} for {len(temperatures)} temperatures")
        if not 1 <= components < logs.shape[0]:
            raise SurrogateError(f"{components} components from {logs.shape[0]} tables")
        self.components = components
        self.pca = PCA(n_components=components, svd_solver="full").fit(logs)
        self.curve = Curve(temperatures, self.pca.transform(logs), theta)

    def predict(self, temperatures):
        """Currents, and the standard deviation of their log10, at each temperature and point."""
        means, deviations = self.curve.predict(temperatures)
        means, deviations = means.reshape(-1, self.components), deviations.reshape(-1, self.components)
        logs = self.pca.inverse_transform(means)
        spread = np.sqrt((deviations ** 2) @ (self.pca.components_ ** 2))
        return 10 ** logs, spread


def leave_one_out(temperatures, currents, dropped, theta=None):
    """Worst share of bound over the tables of the inner temperatures, each predicted with itself left out
    from components of the other tables less the dropped trailing ones.

    The end temperatures are never left out, because the surrogate is only used between them. theta, where
    given, holds the kernel fixed for every table left out.
    """
    order = np.argsort(temperatures)
    temperatures = np.asarray(temperatures, dtype=float)[order]
    currents = np.asarray(currents, dtype=float)[order]
    worst = 0.0
    for index in range(1, len(temperatures) - 1):
        kept = np.arange(len(temperatures)) != index
        table = Table(temperatures[kept], currents[kept], len(temperatures) - 2 - dropped, theta)
        predicted, _ = table.predict([temperatures[index]])
        worst = max(worst, float(table_shares(predicted[0], currents[index]).max()))
    return worst


def reconstruction(currents, components):
    """Worst share of bound over the training tables rebuilt from their first components."""
    logs = np.log10(currents)
    pca = PCA(n_components=components, svd_solver="full").fit(logs)
    rebuilt = 10 ** pca.inverse_transform(pca.transform(logs))
    return float(table_shares(rebuilt, currents).max())


def component_count(temperatures, currents, theta=None):
    """Component count from the leave-one-temperature-out error of the tables.

    k tables with k - 1 components reproduce themselves, so only a table left out can judge the count. Each
    trial drops some trailing components of the k - 2 that k - 1 tables carry, and the fit keeps k - 1 less
    the number of dropped components whose error is least, the fewest dropped of equal errors. A count that
    does not rebuild its own training tables within REBUILT_SHARE of the bound is never taken, since no
    temperature can then come closer. Returns the count and the error for each count tried.
    """
    count = len(temperatures)
    currents = stacked(currents)
    if currents.ndim != 2 or currents.shape[0] != count:
        raise SurrogateError(f"tables of shape {currents.shape} for {count} temperatures")
    if count < 3:
        raise SurrogateError(f"{count} temperatures, at least 3 needed")
    tried = {count - 1 - dropped: leave_one_out(temperatures, currents, dropped, theta)
             for dropped in range(count - 2)}
    counts = [components for components in sorted(tried, reverse=True)
              if components == count - 1 or reconstruction(currents, components) <= REBUILT_SHARE]
    errors = np.array([tried[components] for components in counts])
    best = errors.min()
    return counts[int(np.flatnonzero(errors <= best + TIE * max(best, 1.0))[0])], tried


# one device, geometry and corner

@dataclass
class Prediction:
    scalars: dict
    spreads: dict
    tables: dict
    table_spreads: dict


class DeviceModel:
    def __init__(self, samples, state=None):
        samples = sorted(samples, key=lambda item: item.temperature)
        temperatures = [item.temperature for item in samples]
        if len(set(temperatures)) != len(temperatures):
            raise SurrogateError(f"a temperature appears twice among {temperatures}")
        self.temperatures = temperatures
        state = state or {}
        self.scalars = {}
        for name in SCALARS:
            values = np.array([item.scalars[name] for item in samples])
            if name in LOGARITHMIC:
                values = np.log(values)
            self.scalars[name] = Curve(temperatures, values, state.get("scalars", {}).get(name))
        self.tables, self.leave_one_out = {}, {}
        for name in TABLES:
            missing = [f"{item.temperature:g} C" for item in samples if name not in item.tables]
            if missing:
                raise SurrogateError(f"no {name} table at {', '.join(missing)}")
            currents = [item.tables[name] for item in samples]
            if len({len(values) for values in currents}) != 1:
                raise SurrogateError(f"{name} tables differ in length across temperatures")
            stored = state.get("tables", {}).get(name)
            if stored:
                self.tables[name] = Table(temperatures, currents, stored["components"], stored["theta"])
                continue

            # the kernel of the fit on every component serves each table left out, which saves the search
            full = Table(temperatures, currents, len(temperatures) - 1)
            components, self.leave_one_out[name] = component_count(temperatures, currents, full.curve.theta)
            if components == full.components:
                self.tables[name] = full
            else:
                self.tables[name] = Table(temperatures, currents, components)

    def state(self):
        return {
            "scalars": {name: curve.theta for name, curve in self.scalars.items()},
            "tables": {name: {"components": table.components, "theta": table.curve.theta}
                       for name, table in self.tables.items()},
        }

    def spread_shares(self, temperatures):
        """spread_share of the prediction at each temperature, all temperatures in one pass."""
        temperatures = [check_temperature(value) for value in temperatures]
        shares = np.full(len(temperatures), -np.inf)
        for name, curve in self.scalars.items():
            mean, deviation = curve.predict(temperatures)
            if name in LOGARITHMIC:
                value = np.exp(mean)
                spread = value * deviation / np.array([scalar_bound(name, item) for item in value])
            else:
                spread = deviation / np.array([scalar_bound(name, item) for item in mean])
            shares = np.maximum(shares, spread)
        for table in self.tables.values():
            currents, spread = table.predict(temperatures)
            shares = np.maximum(shares, (currents * math.log(10) * spread / current_bound(currents)).max(axis=1))
        return shares

    def scalar_curves(self, temperatures):
        """The predicted figures at many temperatures in one pass, as a plot draws them."""
        curves = {}
        for name, curve in self.scalars.items():
            mean, _ = curve.predict(temperatures)
            curves[name] = np.exp(mean) if name in LOGARITHMIC else mean
        return curves

    def predict(self, temperature, tables=True):
        temperature = check_temperature(temperature)
        scalars, spreads = {}, {}
        for name, curve in self.scalars.items():
            mean, deviation = curve.predict([temperature])
            value = math.exp(mean[0]) if name in LOGARITHMIC else float(mean[0])
            scalars[name] = value
            if name in LOGARITHMIC:
                spreads[name] = value * float(deviation[0]) / scalar_bound(name, value)
            else:
                spreads[name] = float(deviation[0]) / scalar_bound(name, value)
        predicted, table_spreads = {}, {}
        for name, table in self.tables.items() if tables else ():
            currents, spread = table.predict([temperature])
            predicted[name] = currents[0]
            table_spreads[name] = currents[0] * math.log(10) * spread[0] / current_bound(currents[0])
        return Prediction(scalars, spreads, predicted, table_spreads)


def spread_share(prediction):
    """Largest predicted standard deviation as a share of its tolerance, over figures and table points."""
    return max(max(prediction.spreads.values()),
               max(float(values.max()) for values in prediction.table_spreads.values()))


@dataclass(frozen=True)
class Miss:
    figure: str
    share: float
    predicted: float
    simulated: float
    where: str = ""


def errors(model, item):
    """Every figure's and table's worst error at a simulated sample, as a share of its bound."""
    prediction = model.predict(item.temperature)
    result = []
    for name in SCALARS:
        predicted, simulated = prediction.scalars[name], item.scalars[name]
        result.append(Miss(name, scalar_share(name, predicted, simulated), predicted, simulated))
    for name in TABLES:
        shares = table_shares(prediction.tables[name], item.tables[name])
        index = first_of_largest(shares)
        result.append(Miss(name, float(shares[index]), float(prediction.tables[name][index]),
                           float(item.tables[name][index]), where=str(index)))
    return result


def pick(models, candidates):
    """The candidate temperature with the largest predicted spread relative to tolerance over the models.

    Returns the temperature and its share; the first of equal candidates wins.
    """
    candidates = sorted(candidates)
    if not candidates:
        raise SurrogateError("no candidate temperature left")
    shares = np.max([model.spread_shares(candidates) for model in models], axis=0)
    index = first_of_largest(shares)
    return candidates[index], float(shares[index])


# one corner and geometry

@dataclass(frozen=True)
class Round:
    temperature: float
    predicted: float
    measured: float
    worst: str


@dataclass
class DeckFit:
    """Training of the six devices of one corner and geometry, a temperature a round."""
    process: str
    geometry: str
    samples: dict
    decks: list = field(default_factory=list)
    rounds: list = field(default_factory=list)
    models: dict = None
    fitted: tuple = ()
    stopped: str = ""

    @property
    def label(self):
        return f"{self.process} {self.geometry}"

    @property
    def temperatures(self):
        found = {item.temperature for samples in self.samples.values() for item in samples}
        return tuple(sorted(found))

    @property
    def needs_fit(self):
        return self.models is None or self.fitted != self.temperatures

    def fit(self, models=None):
        """Fit the models on the current samples, or take models already fitted on them."""
        self.models = fit_models(self.samples) if models is None else models
        self.fitted = self.temperatures

    def choose(self):
        """The next temperature and its predicted share, or None once the budget is spent."""
        if self.stopped:
            return None
        if len(self.temperatures) >= BUDGET:
            self.stopped = "budget"
            return None
        return pick(self.models.values(), [value for value in GRID if value not in self.temperatures])

    def add(self, temperature, predicted, new):
        """Judge a new temperature's samples against the current models, then train on them."""
        if len(self.temperatures) >= BUDGET:
            raise SurrogateError(f"{self.label}: {temperature:g} C would be temperature {len(self.temperatures) + 1}, "
                                 f"past the budget of {BUDGET} of {len(GRID)}")
        if temperature in self.temperatures:
            raise SurrogateError(f"{self.label}: {temperature:g} C is already trained on")
        if self.needs_fit:
            raise SurrogateError(f"{self.label}: models not fitted on the current temperatures")
        if sorted(new) != sorted(self.samples):
            raise SurrogateError(f"{self.label}: samples of {sorted(new)} where {sorted(self.samples)} train")

        misses = [(name, miss) for name, item in new.items() for miss in errors(self.models[name], item)]
        name, worst = misses[first_of_largest([miss.share for _, miss in misses])]
        self.rounds.append(Round(temperature, predicted, worst.share, f"{name} {FIGURES[worst.figure]}"))
        for name, item in new.items():
            self.samples[name].append(item)
        if worst.share <= STOP_SHARE:
            self.stopped = "converged"
        return worst.share


def fit_models(samples):
    return {name: DeviceModel(items) for name, items in samples.items()}


# files

def file_stem(folder, process, geometry):
    return Path(folder) / f"{process}_{geometry}"


def save(folder, fit):
    stem = file_stem(folder, fit.process, fit.geometry)
    stem.parent.mkdir(parents=True, exist_ok=True)
    arrays = {}
    for name, items in fit.samples.items():
        for item in items:
            prefix = f"{name}/{item.temperature:g}"
            arrays[f"{prefix}/scalars"] = np.array([item.scalars[figure] for figure in SCALARS])
            for table in TABLES:
                arrays[f"{prefix}/{table}"] = item.tables[table]
    temporary = stem.with_name(stem.name + ".part.npz")
    np.savez_compressed(temporary, **arrays)
    temporary.replace(stem.with_suffix(".npz"))

    summary = {
        "process": fit.process,
        "geometry": fit.geometry,
        "temperatures": list(fit.temperatures),
        "stopped": fit.stopped,
        "decks": [{"temperature": temperature, "key": key} for temperature, key in fit.decks],
        "rounds": [vars(item) for item in fit.rounds],
        "models": {name: model.state() for name, model in fit.models.items()},
    }
    text = json.dumps(summary, indent=1) + "\n"
    temporary = stem.with_name(stem.name + ".part.json")
    temporary.write_text(text)
    temporary.replace(stem.with_suffix(".json"))


def load(folder, process, geometry, names):
    """A stored corner and geometry, its models restored without a hyperparameter search."""
    stem = file_stem(folder, process, geometry)
    paths = stem.with_suffix(".json"), stem.with_suffix(".npz")
    for path in paths:
        if not path.is_file():
            raise SurrogateError(f"{path} is missing; run umfit fit --devices")
    try:
        summary = json.loads(paths[0].read_text())
        with np.load(paths[1], allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise SurrogateError(f"{stem}: unreadable ({error})") from error
    try:
        if (summary["process"], summary["geometry"]) != (process, geometry):
            raise SurrogateError(f"{paths[0]} holds {summary['process']} {summary['geometry']}")
        temperatures = [float(value) for value in summary["temperatures"]]
        samples = {}
        for name in names:
            samples[name] = []
            for temperature in temperatures:
                prefix = f"{name}/{temperature:g}"
                scalars = arrays[f"{prefix}/scalars"]
                if scalars.shape != (len(SCALARS),):
                    raise SurrogateError(f"{paths[1]}: {prefix}/scalars of shape {scalars.shape}")
                samples[name].append(Sample(temperature, dict(zip(SCALARS, map(float, scalars))),
                                            {table: arrays[f"{prefix}/{table}"] for table in TABLES}))
        fit = DeckFit(process, geometry, samples,
                      decks=[(float(item["temperature"]), item["key"]) for item in summary["decks"]],
                      rounds=[Round(**item) for item in summary["rounds"]], stopped=summary["stopped"])
        fit.models = {name: DeviceModel(samples[name], summary["models"][name]) for name in names}
    except KeyError as error:
        raise SurrogateError(f"{stem}: {error} missing") from error
    fit.fitted = fit.temperatures
    return fit


# training and validation runs

def training_samples(sweeps):
    """Samples of every device of one corner and geometry at one temperature, each from its own sweep."""
    by_device = {sweep.device.name: sweep for sweep in sweeps}
    return {entry.name: sample(extract(by_device[entry.name])) for entry in DEVICES}


def deck_of(kit, process, geometry, temperature):
    text = sweep_deck(kit, process, geometry, temperature)
    return float(temperature), deck_key(text, kit.model_files(process))


def grouped(sweeps):
    groups = {}
    for sweep in sweeps:
        groups.setdefault((sweep.process, sweep.geometry, sweep.temperature), []).append(sweep)
    return groups


def fit_device(samples):
    # one thread a process, as for ngspice; BLAS threads only slow the small matrices down
    with threadpool_limits(1):
        return DeviceModel(samples)


def fit_devices(plan, processes=PROCESSES, geometries=GEOMETRIES, part="device surrogate", workers=0):
    """Adaptive training of every corner and geometry; the rounds of all circuits run side by side."""
    decks = [(process, geometry, START) for process in processes for geometry in geometries]
    with Processes(workers) as fitting:
        sweeps, _ = run_decks(plan, decks, part)
        groups = grouped(sweeps)
        starts = [(process, geometry, temperature) for process, geometry, temperatures in decks
                  for temperature in temperatures]
        samples = dict(zip(starts, fitting.run(training_samples, [(groups[start],) for start in starts],
                                               "surrogate extraction")))
        fits = []
        for process, geometry, temperatures in decks:
            trained = {entry.name: [samples[(process, geometry, value)][entry.name] for value in temperatures]
                       for entry in DEVICES}
            fits.append(DeckFit(process, geometry, trained,
                                decks=[deck_of(plan.kit, process, geometry, value) for value in temperatures]))

        while True:
            # a task a device, so that the fits of the last few corners still share out over the processes
            unfitted = [(fit, name) for fit in fits if fit.needs_fit for name in fit.samples]
            models = fitting.run(fit_device, [(fit.samples[name],) for fit, name in unfitted], "surrogate fits",
                                 [f"{fit.label} {name}" for fit, name in unfitted])
            fitted = {}
            for (fit, name), model in zip(unfitted, models):
                fitted.setdefault(id(fit), {})[name] = model
            for fit in fits:
                if id(fit) in fitted:
                    fit.fit(fitted[id(fit)])
            with threadpool_limits(1):
                picks = [(fit, fit.choose()) for fit in fits]
            picks = [(fit, chosen) for fit, chosen in picks if chosen is not None]
            if not picks:
                return fits

            round_decks = [(fit.process, fit.geometry, (temperature,)) for fit, (temperature, _) in picks]
            sweeps, _ = run_decks(plan, round_decks, part)
            groups = grouped(sweeps)
            samples = fitting.run(training_samples, [(groups[(fit.process, fit.geometry, temperature)],)
                                                     for fit, (temperature, _) in picks], "surrogate extraction")
            for (fit, (temperature, predicted)), new in zip(picks, samples):
                fit.add(temperature, predicted, new)
                fit.decks.append(deck_of(plan.kit, fit.process, fit.geometry, temperature))


def stale_decks(kit, fit):
    """Training decks whose text, ngspice or model files have changed since the fit."""
    return [temperature for temperature, key in fit.decks
            if deck_of(kit, fit.process, fit.geometry, temperature)[1] != key]


@dataclass(frozen=True)
class Check:
    figure: str
    device: str
    geometry: str
    process: str
    label: str
    temperature: float
    predicted: float
    simulated: float
    share: float
    where: str = ""

    @property
    def passed(self):
        return self.share <= 1.0

    def __str__(self):
        text = FIGURES[self.figure]
        if self.figure == "vth":
            values = (f"surrogate {self.predicted:.4f} V, ngspice {self.simulated:.4f} V, "
                      f"{1e3 * (self.predicted - self.simulated):+.2f} mV")
        elif self.figure == "n":
            values = f"surrogate {self.predicted:.4f}, ngspice {self.simulated:.4f}, {self.predicted - self.simulated:+.4f}"
        else:
            unit = "S" if self.figure == "gm_max" else "A"
            values = (f"surrogate {self.predicted:.4e} {unit}, ngspice {self.simulated:.4e} {unit}, "
                      f"{100 * (self.predicted / self.simulated - 1):+.2f}%")
        where = f" ({self.where})" if self.where else ""
        return (f"{text} of {self.label} {self.temperature:g} C{where}: {values}, {self.share:.2f} of the bound "
                f"({BOUNDS[self.figure]})")


def table_point(entry, table, index):
    gate, drain = gate_voltages(entry), drain_voltages(entry)[1:]
    if table == "linear":
        return f"VG {gate[index]:.3f} V, VD {entry.linear:g} V"
    if table == "saturation":
        return f"VG {gate[index]:.3f} V, VD {entry.vdd:g} V"
    row, column = divmod(index, drain.size)
    return f"VG {output_gates(entry)[row]:.3f} V, VD {drain[column]:.2f} V"


def judge(fit, sweeps):
    """Every figure and table of a corner and geometry against direct sweeps that the fit never saw."""
    checks = []
    for sweep in sweeps:
        model = fit.models[sweep.device.name]
        for miss in errors(model, sample(extract(sweep))):
            where = table_point(sweep.device, miss.figure, int(miss.where)) if miss.where else ""
            checks.append(Check(miss.figure, sweep.device.name, sweep.geometry, sweep.process,
                                f"{sweep.device.name} {sweep.size_text} at {sweep.process}", sweep.temperature,
                                miss.predicted, miss.simulated, miss.share, where))
    return checks


def validate(plan, fits, part="device surrogate validation", workers=0):
    sweeps, _ = run_decks(plan, [(fit.process, fit.geometry, VALIDATION) for fit in fits], part)
    by_deck = {}
    for sweep in sweeps:
        by_deck.setdefault((sweep.process, sweep.geometry), []).append(sweep)
    with Processes(workers) as judging:
        judged = judging.run(judge, [(fit, by_deck[(fit.process, fit.geometry)]) for fit in fits], "surrogate judging")
    return [item for checks in judged for item in checks], sweeps


def worst(checks):
    return checks[first_of_largest([item.share for item in checks])]


def misses(checks):
    """A line for each device, geometry, corner and figure that misses: its worst point and how often."""
    groups = {}
    for item in checks:
        groups.setdefault((item.device, item.geometry, item.process, item.figure), []).append(item)
    lines = []
    for items in groups.values():
        out = [item for item in items if not item.passed]
        if out:
            lines.append(f"{worst(out)}; {len(out)} of {len(items)} temperatures out")
    return lines


def write_validation(path, checks):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "geometry", "corner", "temperature_c", "figure", "point", "surrogate", "ngspice",
                         "share_of_bound"])
        for item in checks:
            writer.writerow([item.device, item.geometry, item.process, f"{item.temperature:g}", item.figure, item.where,
                             f"{item.predicted:.6e}", f"{item.simulated:.6e}", f"{item.share:.4f}"])
