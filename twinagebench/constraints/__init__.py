from .bisection import BOUND, HALVINGS, Observation, Trace, Verdict, bisect, judge
from .groups import Constraint, ConstraintError, Setting
from .stage import CELLS, REPORT, committed_tables, derate_rows, fragment_paths, stage, write_report
from .tables import PROCEDURES, Measurer, Point, measure_cell, written_tables
