# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of lib/grade.tcl (build/test_order/bug/order_grade_swap/) and asserts that
# target grade's checks fail on that copy.
file lib/grade.tcl
what {grade::worst: the largest of a >= row, the smallest of a <= row (swapped)}
from {($cmp eq ">=" ? $v < $wv : $v > $wv)}
to {($cmp eq ">=" ? $v > $wv : $v < $wv)}
