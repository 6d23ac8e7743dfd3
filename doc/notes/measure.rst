Measurement notes
=================

Duty glitch check never tripped
-------------------------------

``duty`` refused a period that did not hold exactly one falling edge, but
crossings of one threshold always alternate between rising and falling, so the
check could not fire. A runt pulse instead split a period in two and biased the
mean duty without any error. A glitch always leaves one part at most half the
period long, so ``duty`` now raises on any period shorter than half the median
period, and the glitch case in ``tests/test_measure.py`` covers it.

Reversed band passed the overlap formula
----------------------------------------

Applied as written, 100 (top[b] - bottom[b + 1]) / (top[b] - bottom[b]) gives a
large positive overlap when band b + 1 lies below band b, which is what a coarse
bit at half weight does. In the test case with band 8 below band 7 that pair
read 220% and the minimum was 60%, so the overlap row would have passed.
``band_overlap_pct`` now treats a pair that does not rise at both ends as a
reversal and reports its smaller end shift as a share of band b, which is zero
or negative and fails the overlap row.
