# Working on rdx12t

## Builds and CI

- `make` builds every view from source and `make check` passes the tests and
  `signoff run signoff/rdx12t.toml`. .ci/run installs what it uses, passes with
  an empty HOME, calls `make check`, prints the CPU and wall time of each stage
  and then signoff/pending, and ends within 60 minutes.
- Every cell is rebuilt from source. Characterisation runs in the project's own
  ngspice decks on the netlist that `signoff extract` writes: one run folder a
  worker, one thread an ngspice run, fixed seeds, limits by count and not by
  seconds.
- Commit sources, small LEF and Liberty files and short reports, never GDS,
  waveforms, extraction output or logs. A generated file that is committed says
  in its first lines which generator wrote it, and the generator is committed
  with it.
- Only the kit under $PDK_ROOT is used. No kit cell is copied, renamed or read
  as a starting point.

## Sign-off

- `signoff` is the project's sign-off. The project does not write, wrap, copy
  or test the checks that it makes. Its locked files (signoff/rdx12t.limits.toml)
  are copied unchanged, and CI never reads them from outside the repository.
- signoff/pending is the one list of what is not met: each failing item with a
  true reason, and a row of the project's own for each cell, macro, routed
  block, specification row, study and fault of the plan not built yet. It is
  empty only when all are built, and no release is cut while it holds a row.
- Where `signoff` itself is wrong or can't serve the design, the row's reason
  starts with 'tool:', says what was seen and names the smallest own check that
  stands in. `signoff` is never edited or worked round by weakening the design.
- No rule is waived and no check is loosened to pass.

## Checks and tests of the project

- A check or measurement that the project writes has short tests: a case just
  past each limit, unequal values in both orders wherever it picks a worst,
  least or greatest, and a missing or garbled input, which must fail.
- Each kind of reported figure that `signoff` does not re-simulate is compared,
  at one point, with a hand calculation or a second simulation, tightly enough
  to catch a factor of 2 or a swapped edge or sense.
- A check that can't run fails. A missing tool, file or report section, an
  unparsed line, a crash, a time-out or an undecided proof is never a pass, a
  zero or a silent skip.
- A planted bug is a patch under tests/faults/ that a test applies to a copy,
  never a switch in the product. Its first lines say that it is a deliberate
  test bug. Each is a [[fault]] entry, added with the part that it tests.
- A test case that fails stays in, as a listed miss that does not fail CI, and
  is never swapped for one that passes. It is marked
  `pytest.mark.xfail(strict=True, reason="listed miss: ...")`, so CI prints it
  and fails once it starts to pass.
- Nothing that gates CI is chosen by a commit's hash or count.
- A test of a wrong kit name uses the made-up name nokit.
- Test inputs written here go in tests/cases/, files taken from elsewhere in
  tests/fixtures/.

## Writing

- Reports, comments and docs say what was run or read and what was not. A
  figure in the docs names the run that made it. A check that is skipped or
  unmet is written down plainly with its reason.
- Project files cite a document by title and section.
- The design review table is doc/design_review.rst: the failing case, its
  severity, the fix or the reason for none, and the test or run that covers it.
  Architecture changes get the same review.
