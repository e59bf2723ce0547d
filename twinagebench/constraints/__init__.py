from .bisection import BOUND, HALVINGS, Observation, Trace, Verdict, bisect, judge
from .centres import measure_cell
from .groups import Constraint, ConstraintError, Setting
from .stage import (CELLS, REPORT, committed_tables, derate_rows, fragment_paths, kept, stage,
                    write_report)
from .tables import PROCEDURES, Measurer, Point, written_tables
