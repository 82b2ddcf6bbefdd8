# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_spacing.tcl
# applies it to a COPY of its own proc maxabs (in a child interpreter, with the report reader) and
# asserts that its order checks fail on that copy.
what {maxabs keeps the least |x|}
from {if {abs($x) > $w} { set w [expr {abs($x)}] }}
to {if {$w < 0 || abs($x) < $w} { set w [expr {abs($x)}] }}
