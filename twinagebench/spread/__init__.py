from .deck import NETLISTS, RUNS, loads, sample_job, schedule, simulate, timed_outputs
from .fits import (PENALTIES, cross_validated, held_out, plain_fit, principal_components, r_squared,
                   response_surface, ridge_fit, worst_error)
from .network import components, edge_sequence, paths_of, pull_down, pull_up, sequence, split, stages, switching
from .readings import READINGS, equivalent, full_variables, study_arcs, variables
from .report import COMMAND, REPORT, SAMPLES, write_report, write_samples
from .study import (AGREEMENT, AVERAGED, RIDGE, SAMPLE_CELL, delays_of, greatest, nominal_differences, run, shipped,
                    study)
from .variation import (EDGES, POINT, ROOT, VARIANTS, SpreadError, draw, geometry, lengthened, load_variation,
                        nominal, sampled_text, sigmas)
