from .bisection import BOUND, HALVINGS, Observation, Trace, Verdict, bisect, judge
from .groups import Constraint, ConstraintError, Setting
from .stage import CELLS, derate_rows, fragment_paths, stage, write_report
from .tables import PROCEDURES, Measurer, Point, measure_cell, written_tables
