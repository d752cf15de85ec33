# A two-period phase jump did not trip the slip detector

The release cases force a slip by removing divider phase from the loop model. Removing two
divider periods at once did not clear locked: the running difference moved by 1 at most,
and the loop regained the lost phase in about 6 us (logic bench, release case at N.F 20.0).

The difference stored at lock may or may not include the edge that falls on the sampling
reference edge, so a loss of two edges can read as one for as long as the loop takes to
win them back. A slip that persists, as in the slow_slip case, still moves the difference
by 2 and clears locked.

The release cases now remove three divider periods, which always reads as at least 2.
The detector itself was left as it is, because a lower threshold would trip on the
sampling ambiguity.
