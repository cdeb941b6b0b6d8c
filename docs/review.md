# Wento: the project's review table

One line per finding of the plan's design review (R1-R14) and of its second review (S1, S2; see
doc/design_review.rst): the test or run that would fail if the finding came back, and its result
now. "Pending" means that test or run is not built or not met yet; signoff/pending lists it.

| finding | test or run that fails if it comes back | result now |
|---|---|---|
RESULTS_TABLE
