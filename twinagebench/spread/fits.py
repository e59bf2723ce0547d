from dataclasses import dataclass

import numpy

from .variation import SpreadError

# ridge penalties on standardised columns, tried in this order: the first of equal errors wins
PENALTIES = tuple(float(value) for value in numpy.logspace(-6, 4, 21))
FOLDS = 5


def _matrix(values):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 2:
        raise SpreadError(f"the values must be a samples by variables array, not {values.ndim}-dimensional")
    if values.shape[0] == 0 or values.shape[1] == 0:
        raise SpreadError(f"the values are empty ({values.shape[0]} samples of {values.shape[1]} variables)")
    bad = numpy.argwhere(~numpy.isfinite(values))
    if len(bad):
        sample, variable = bad[0]
        raise SpreadError(f"the values hold {values[sample, variable]} at sample {sample}, variable {variable}")
    return values


def _vector(numbers, name):
    numbers = numpy.asarray(numbers, dtype=float)
    if numbers.ndim != 1:
        raise SpreadError(f"the {name} must be a vector, not {numbers.ndim}-dimensional")
    if numbers.size == 0:
        raise SpreadError(f"the {name} are empty")
    bad = numpy.flatnonzero(~numpy.isfinite(numbers))
    if len(bad):
        raise SpreadError(f"the {name} hold {numbers[bad[0]]} at sample {bad[0]}")
    return numbers


def _samples(values, delays):
    values = _matrix(values)
    delays = _vector(delays, "delays")
    if len(values) != len(delays):
        raise SpreadError(f"{len(values)} samples of values against {len(delays)} delays")
    return values, delays


def _columns(values, width):
    values = _matrix(values)
    if values.shape[1] != width:
        raise SpreadError(f"the model takes {width} variables, not {values.shape[1]}")
    return values


def _standardised(values):
    """(mean, standard deviation) of each column, refusing a column that never moves."""
    constant = numpy.flatnonzero(numpy.all(values == values[0], axis=0))
    if len(constant):
        raise SpreadError(f"variable {constant[0]} is constant over the {len(values)} samples")
    return values.mean(axis=0), values.std(axis=0, ddof=1)


def _enough(samples, unknowns, fit):
    # Finding 6: with fewer samples than unknowns a fit only measures the shortage of samples.
    if samples < unknowns:
        raise SpreadError(f"{fit} of {unknowns} unknowns on {samples} samples: it needs as many samples as unknowns")


def _folds(count, folds):
    """Contiguous index blocks, in sample order, with no shuffling."""
    if not 2 <= folds <= count:
        raise SpreadError(f"{folds} folds on {count} samples: the folds must number from 2 to the samples")
    return numpy.array_split(numpy.arange(count), folds)


# principal components of equation 12

@dataclass(frozen=True)
class Components:
    """p - mean = D U Lambda^(1/2) x, from the correlation matrix of the samples."""
    mean: numpy.ndarray
    scale: numpy.ndarray
    vectors: numpy.ndarray
    eigenvalues: numpy.ndarray

    def scores(self, values):
        """The uncorrelated variables x of each sample, one row a sample."""
        values = _columns(values, len(self.mean))
        return (values - self.mean) / self.scale @ self.vectors / numpy.sqrt(self.eigenvalues)


def principal_components(values):
    values = _matrix(values)
    if len(values) < 2:
        raise SpreadError(f"principal components need 2 samples or more, not {len(values)}")
    mean, scale = _standardised(values)

    # The singular values of the standardised samples give the correlation matrix's eigenvalues more exactly
    # than an eigensolver on the matrix itself, so a dependent variable is not hidden in rounding.
    standard = (values - mean) / scale
    _, singular, transposed = numpy.linalg.svd(standard, full_matrices=False)
    if len(singular) < values.shape[1]:
        raise SpreadError(f"{len(values)} samples cannot separate {values.shape[1]} variables into components")
    tolerance = singular[0] * max(standard.shape) * numpy.finfo(float).eps
    if singular[-1] <= tolerance:
        raise SpreadError(f"the {values.shape[1]} variables are linearly dependent: the correlation matrix has "
                       f"an eigenvalue of {singular[-1] ** 2 / (len(values) - 1):.3g}")
    return Components(mean, scale, transposed.T, singular ** 2 / (len(values) - 1))


# response surface of equation 13

@dataclass(frozen=True)
class ResponseSurface:
    """delay = c0 + sum of coefficient j times score x_j, each coefficient standing for c_j D_j U_j Lambda_j^(1/2)."""
    components: Components
    intercept: float
    coefficients: numpy.ndarray
    samples: int

    @property
    def unknowns(self):
        return len(self.coefficients) + 1

    def predict(self, values):
        return self.intercept + self.components.scores(values) @ self.coefficients


def response_surface(values, delays):
    values, delays = _samples(values, delays)
    _enough(len(values), values.shape[1] + 1, "a response surface")
    components = principal_components(values)

    scores = components.scores(values)
    design = numpy.column_stack([numpy.ones(len(scores)), scores])
    solution = numpy.linalg.lstsq(design, delays, rcond=None)[0]
    return ResponseSurface(components, float(solution[0]), solution[1:], len(values))


# full-dimension fits

@dataclass(frozen=True)
class LinearFit:
    """delay = intercept + slopes . values, on the raw variables; a penalty of 0 is an unregularised fit."""
    intercept: float
    slopes: numpy.ndarray
    samples: int
    penalty: float

    @property
    def unknowns(self):
        return len(self.slopes) + 1

    def predict(self, values):
        return self.intercept + _columns(values, len(self.slopes)) @ self.slopes


def _unstandardised(mean, scale, level, standard_slopes):
    slopes = standard_slopes / scale
    return float(level - mean @ slopes), slopes


def plain_fit(values, delays):
    """Ordinary least squares with an intercept."""
    values, delays = _samples(values, delays)
    _enough(len(values), values.shape[1] + 1, "a plain least-squares fit")
    mean, scale = _standardised(values)

    # solved on standardised columns, since lengths in metres beside thresholds in volts would upset the rank
    standard = (values - mean) / scale
    rank = numpy.linalg.matrix_rank(standard)
    if rank < values.shape[1]:
        raise SpreadError(f"the {values.shape[1]} variables are linearly dependent over {len(values)} samples "
                       f"(rank {rank})")
    level = delays.mean()
    solution = numpy.linalg.lstsq(standard, delays - level, rcond=None)[0]
    intercept, slopes = _unstandardised(mean, scale, level, solution)
    return LinearFit(intercept, slopes, len(values), 0.0)


def _ridge_solutions(values, delays, penalties):
    """(mean, scale, level, one standardised solution a penalty) with columns scaled on these samples only."""
    mean, scale = _standardised(values)
    level = delays.mean()
    left, singular, transposed = numpy.linalg.svd((values - mean) / scale, full_matrices=False)
    projected = left.T @ (delays - level)
    solutions = [transposed.T @ (singular / (singular ** 2 + penalty) * projected) for penalty in penalties]
    return mean, scale, level, solutions


def ridge_fit(values, delays, folds=FOLDS):
    """Ridge regression with an unpenalised intercept, its penalty picked by cross-validation on these samples."""
    values, delays = _samples(values, delays)
    blocks = _folds(len(values), folds)

    # cross-validated error of each penalty
    errors = numpy.zeros(len(PENALTIES))
    for number, held in enumerate(blocks):
        kept = numpy.setdiff1d(numpy.arange(len(values)), held)
        try:
            mean, scale, level, solutions = _ridge_solutions(values[kept], delays[kept], PENALTIES)
        except SpreadError as error:
            raise SpreadError(f"fold {number + 1} of {folds}: {error}") from None
        standard = (values[held] - mean) / scale
        for index, solution in enumerate(solutions):
            errors[index] += numpy.sum((level + standard @ solution - delays[held]) ** 2)
    chosen = int(numpy.argmin(errors))

    # refit on every sample
    mean, scale, level, solutions = _ridge_solutions(values, delays, [PENALTIES[chosen]])
    intercept, slopes = _unstandardised(mean, scale, level, solutions[0])
    return LinearFit(intercept, slopes, len(values), PENALTIES[chosen])


# judging a fit

def _paired(measured, predicted):
    measured = _vector(measured, "measured delays")
    predicted = _vector(predicted, "predicted delays")
    if len(measured) != len(predicted):
        raise SpreadError(f"{len(measured)} measured delays against {len(predicted)} predicted")
    return measured, predicted


def r_squared(measured, predicted):
    measured, predicted = _paired(measured, predicted)
    if numpy.all(measured == measured[0]):
        raise SpreadError(f"the {len(measured)} measured delays are all equal, so R squared is undefined")
    residual = numpy.sum((measured - predicted) ** 2)
    total = numpy.sum((measured - measured.mean()) ** 2)
    return float(1.0 - residual / total)


def worst_error(measured, predicted):
    """Predicted minus measured of greatest magnitude, the first of equal magnitudes."""
    measured, predicted = _paired(measured, predicted)
    errors = predicted - measured
    return float(errors[numpy.argmax(numpy.abs(errors))])


def held_out(fit, values, delays, training):
    """(R squared, worst error) of fit trained on the first samples and judged on the rest."""
    values, delays = _samples(values, delays)
    if training < 1:
        raise SpreadError(f"{training} training samples: a fit needs at least one")
    if len(values) - training < 2:
        raise SpreadError(f"{len(values)} samples leave {len(values) - training} held out after {training} "
                       f"training samples: R squared needs 2 or more")
    model = fit(values[:training], delays[:training])
    predicted = model.predict(values[training:])
    return r_squared(delays[training:], predicted), worst_error(delays[training:], predicted)


def cross_validated(fit, values, delays, folds=FOLDS):
    """R squared of the out-of-fold predictions over every sample."""
    values, delays = _samples(values, delays)
    predicted = numpy.empty(len(delays))
    for held in _folds(len(values), folds):
        kept = numpy.setdiff1d(numpy.arange(len(values)), held)
        predicted[held] = fit(values[kept], delays[kept]).predict(values[held])
    return r_squared(delays, predicted)


