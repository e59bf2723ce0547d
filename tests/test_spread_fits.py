import numpy
import pytest

from twinagebench.spread import (PENALTIES, SpreadError, cross_validated, held_out, plain_fit, principal_components,
                                 r_squared, response_surface, ridge_fit, worst_error)

NOMINAL = 220e-12


def equivalents(seed, samples):
    """Four correlated equivalent variables: worst and best threshold in volts, worst and best length in metres."""
    generator = numpy.random.default_rng(seed)
    mixing = numpy.array([[1.0, 0.6, 0.2, 0.0], [0.0, 1.0, 0.0, 0.3], [0.0, 0.0, 1.0, 0.5], [0.0, 0.0, 0.0, 1.0]])
    return generator.standard_normal((samples, 4)) @ mixing * [12e-3, 9e-3, 3e-9, 2e-9]


# slopes of 0.2 ps a millivolt and 0.5 ps a nanometre, best cases pulling the other way
EQUIVALENT_SLOPES = numpy.array([2.0e-10, -1.5e-10, 5e-4, -3e-4])


def offsets(seed, samples, variables):
    """Independent per-transistor offsets of unequal sigmas and a delay linear in them, with no noise."""
    generator = numpy.random.default_rng(seed)
    sigmas = generator.uniform(2e-3, 20e-3, variables)
    values = generator.standard_normal((samples, variables)) * sigmas
    slopes = generator.uniform(0.5, 2.0, variables) * generator.choice([-1.0, 1.0], variables) * 1e-10
    return values, NOMINAL + values @ slopes, slopes


# principal components

def test_the_scores_are_uncorrelated_with_unit_variance_and_give_back_the_inputs():
    values = equivalents(1, 100)
    components = principal_components(values)
    scores = components.scores(values)

    assert numpy.cov(scores, rowvar=False) == pytest.approx(numpy.eye(4), abs=1e-12)
    restored = components.mean + components.scale * (scores * numpy.sqrt(components.eigenvalues)
                                                      @ components.vectors.T)
    assert restored == pytest.approx(values, rel=1e-12, abs=0)


def test_two_samples_have_components_and_one_has_none():
    assert principal_components([[1.0], [3.0]]).eigenvalues == pytest.approx([1.0])
    with pytest.raises(SpreadError, match="2 samples or more, not 1"):
        principal_components([[1.0, 2.0]])


def test_dependent_variables_are_refused_and_nearly_dependent_ones_kept():
    values = equivalents(2, 100)
    values[:, 3] = values[:, 2] * 0.5 + values[:, 0] * 1e-7
    with pytest.raises(SpreadError, match="linearly dependent"):
        principal_components(values)

    values[:, 3] += numpy.random.default_rng(3).standard_normal(100) * 1e-15
    assert principal_components(values).eigenvalues[-1] > 0


# response surface

def test_the_response_surface_recovers_a_known_linear_delay():
    values = equivalents(3, 100)
    model = response_surface(values, NOMINAL + values @ EQUIVALENT_SLOPES)
    assert (model.unknowns, model.samples) == (5, 100)

    unseen = equivalents(4, 20)
    assert model.predict(unseen) == pytest.approx(NOMINAL + unseen @ EQUIVALENT_SLOPES, rel=1e-9, abs=0)

    # delay = c0 + b . x with x = Lambda^(-1/2) U^T D^(-1) (p - mean), so slope = D^(-1) U Lambda^(-1/2) b
    components = model.components
    slopes = components.vectors @ (model.coefficients / numpy.sqrt(components.eigenvalues)) / components.scale
    assert slopes == pytest.approx(EQUIVALENT_SLOPES, rel=1e-9, abs=0)
    assert model.intercept - components.mean @ slopes == pytest.approx(NOMINAL, rel=1e-9, abs=0)


def test_the_response_surface_takes_as_many_samples_as_unknowns_and_not_one_fewer():
    values = equivalents(5, 5)
    assert response_surface(values, NOMINAL + values @ EQUIVALENT_SLOPES).samples == 5
    with pytest.raises(SpreadError, match="5 unknowns on 4 samples"):
        response_surface(values[:4], NOMINAL + values[:4] @ EQUIVALENT_SLOPES)


# full-dimension fits

def test_ridge_recovers_known_slopes_on_thirty_variables():
    values, delays, slopes = offsets(6, 100, 30)
    model = ridge_fit(values, delays)
    assert (model.unknowns, model.samples) == (31, 100)
    assert model.penalty in PENALTIES
    assert model.slopes == pytest.approx(slopes, rel=0.02, abs=0)


def test_ridge_fits_ninety_unknowns_on_seventy_samples_where_plain_least_squares_is_refused():
    values, delays, _ = offsets(7, 1070, 89)
    assert ridge_fit(values[:70], delays[:70]).unknowns == 90

    # From 70 samples of independent offsets an L2 fit recovers about 69/89 of the response, give or take 0.06
    # between draws, whatever its penalty. 1000 held-out samples judge it against three spreads below that.
    assert held_out(ridge_fit, values, delays, 70)[0] > 0.6

    with pytest.raises(SpreadError, match="90 unknowns on 70 samples"):
        plain_fit(values[:70], delays[:70])
    with pytest.raises(SpreadError, match="90 unknowns on 70 samples"):
        held_out(plain_fit, values, delays, 70)


def test_a_plain_fit_takes_as_many_samples_as_unknowns_and_not_one_fewer():
    values, delays, slopes = offsets(8, 10, 9)
    model = plain_fit(values, delays)
    assert model.predict(values) == pytest.approx(delays, rel=1e-9, abs=0)
    assert model.slopes == pytest.approx(slopes, rel=1e-6, abs=0)
    with pytest.raises(SpreadError, match="10 unknowns on 9 samples"):
        plain_fit(values[:9], delays[:9])


def test_noise_moves_the_ridge_penalty_off_the_smallest():
    values, delays, _ = offsets(9, 100, 30)
    noisy = delays + numpy.random.default_rng(10).standard_normal(100) * numpy.std(delays) * 3
    assert ridge_fit(values, delays).penalty == PENALTIES[0]
    assert ridge_fit(values, noisy).penalty > PENALTIES[0]


def test_ridge_folds_run_from_two_to_the_samples():
    values, delays, _ = offsets(11, 10, 3)
    assert ridge_fit(values, delays, folds=2).samples == 10
    assert ridge_fit(values, delays, folds=10).samples == 10
    with pytest.raises(SpreadError, match="1 folds on 10 samples"):
        ridge_fit(values, delays, folds=1)
    with pytest.raises(SpreadError, match="11 folds on 10 samples"):
        ridge_fit(values, delays, folds=11)


# judging a fit

def test_r_squared_matches_a_hand_calculation():
    # residuals 0.1, -0.1, 0.2, -0.2 and 0 against a spread of 10
    assert r_squared([1, 2, 3, 4, 5], [1.1, 1.9, 3.2, 3.8, 5.0]) == pytest.approx(1 - 0.10 / 10)


def test_r_squared_refuses_equal_measured_delays():
    with pytest.raises(SpreadError, match="all equal"):
        r_squared([2.0, 2.0, 2.0], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("predicted, expected", [([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0), ([3.0, -1.0], 3.0),
                                                 ([-1.0, 3.0], 3.0), ([2.0, -2.0], 2.0), ([-2.0, 2.0], -2.0)])
def test_the_worst_error_is_the_first_of_greatest_magnitude(predicted, expected):
    assert worst_error([0.0, 0.0], predicted) == expected


def test_the_worst_error_is_predicted_minus_measured():
    assert worst_error([5.0, 1.0], [2.0, 1.5]) == -3.0


def test_held_out_needs_two_samples_left():
    values, delays, _ = offsets(12, 100, 3)
    assert held_out(plain_fit, values, delays, training=98)[0] == pytest.approx(1.0)
    with pytest.raises(SpreadError, match="1 held out"):
        held_out(plain_fit, values, delays, training=99)
    with pytest.raises(SpreadError, match="0 training samples"):
        held_out(plain_fit, values, delays, training=0)


def test_cross_validation_holds_out_contiguous_folds_in_order():
    trained = []

    class Mean:
        def __init__(self, values, delays):
            trained.append(list(values[:, 0]))
            self.level = delays.mean()

        def predict(self, values):
            return numpy.full(len(values), self.level)

    values = numpy.arange(10.0).reshape(10, 1)
    cross_validated(Mean, values, values[:, 0] ** 2)
    assert trained == [[2, 3, 4, 5, 6, 7, 8, 9], [0, 1, 4, 5, 6, 7, 8, 9], [0, 1, 2, 3, 6, 7, 8, 9],
                       [0, 1, 2, 3, 4, 5, 8, 9], [0, 1, 2, 3, 4, 5, 6, 7]]


def test_cross_validation_of_a_linear_delay_is_exact():
    values, delays, _ = offsets(13, 100, 4)
    assert cross_validated(plain_fit, values, delays) == pytest.approx(1.0, abs=1e-12)


# garbled inputs

def garbled(kind):
    values, delays, _ = offsets(14, 20, 3)
    if kind == "not finite value":
        values[4, 1] = numpy.nan
    elif kind == "not finite delay":
        delays[7] = numpy.inf
    elif kind == "lengths":
        delays = delays[:-1]
    elif kind == "empty":
        values, delays = numpy.empty((0, 3)), numpy.empty(0)
    elif kind == "constant":
        values[:, 2] = 1e-3
    return values, delays


CALLS = {
    "principal components": lambda values, delays: principal_components(values),
    "response surface": response_surface,
    "plain fit": plain_fit,
    "ridge fit": ridge_fit,
    "held out": lambda values, delays: held_out(ridge_fit, values, delays, training=15),
    "cross validated": lambda values, delays: cross_validated(plain_fit, values, delays),
}
MESSAGES = {"not finite value": "nan at sample 4, variable 1", "not finite delay": "inf at sample 7",
            "lengths": "20 samples of values against 19 delays", "empty": "empty",
            "constant": "variable 2 is constant"}


# principal components take no delays
CASES = [(call, kind) for call in CALLS for kind in MESSAGES
         if not (call == "principal components" and kind in ("not finite delay", "lengths"))]


@pytest.mark.parametrize("call, kind", CASES)
def test_garbled_inputs_are_refused(call, kind):
    with pytest.raises(SpreadError, match=MESSAGES[kind]):
        CALLS[call](*garbled(kind))


@pytest.mark.parametrize("measured, predicted, message", [([1.0, numpy.nan], [1.0, 2.0], "nan at sample 1"),
                                                          ([1.0, 2.0], [1.0], "2 measured delays against 1"),
                                                          ([], [], "empty")])
def test_garbled_delays_are_refused_when_judged(measured, predicted, message):
    for judge in (r_squared, worst_error):
        with pytest.raises(SpreadError, match=message):
            judge(measured, predicted)
