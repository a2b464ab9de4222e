# berthquad: the project's review table

One row for each finding of the plan's design review (DR-1 to DR-13) and each case of the plan's second
review (R2-1, R2-2): the test or run that shows it, and its state. "Shown" means the named run was made
and its figure is in the README's table; "pending" means the run exists and its figure is not met yet
(signoff/pending holds it); "later" means it belongs to a part that is not built yet (also on
signoff/pending). Runs named `quad`, `band`, `push`, `wake`, `idle` and `buf_loop` are the benches of
signoff/berthquad.toml, run by `signoff run` in CI at the typ, slow and fast corners.

| id | finding (in short) | test or run | state |
|---|---|---|---|
