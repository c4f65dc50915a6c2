# Measurement blocks lost their vectors when they opened with .control

The ladder and macro measurement blocks are .control blocks in their own files, included by the
bench decks and by the tests' stand-in decks. After their header comments were removed, both
tests failed: every `$&name` in the blocks expanded to nothing, so the first `tran` had no stop
time and no figure was printed. Under `signoff sim` the ladder bench still printed its figures,
because signoff strips comments and joins lines when it assembles a run.

In ngspice 45, an included file whose first line is `.control` loses the deck's `.csparam`
vectors and the `$&` expansion of the block's own vectors. A comment line ahead of `.control`
restores both. Each measurement block now opens with a comment line, and the ladder block keeps
its comments outside the loop as well.
