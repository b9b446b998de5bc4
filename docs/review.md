# Design review: findings and what shows each fix

The plan's review ("Design review of the plan", F1 to F13) and the cases of the second
review (issue 4), each with the test or run that shows its fix holds, the run that made
the figure, and the result. "Schematic" means the leaves' hand-written netlists with
junction areas and estimated wire loads; nothing is extracted yet. A finding whose run is
not built yet says so. A miss stays here as a miss.

RESULTS_TABLE_PLACEHOLDER
