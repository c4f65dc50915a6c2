# Model bench read the macro at the wrong code

Seen: the model bench printed a model code of 2 and an agreement of 9.97 % at tt, but the macro's
read beside it had no read errors, while a rerun of that deck at code 2 misread five words.

Cause: the bench wrote `.param code=2` after the deck's title, and the deck's own
`.param code=3 tclk=10n` further down set the value again, so the macro was read at code 3 and
compared with the model at code 2.

Fix: `benches/model.sh` now replaces the value on the deck's own `.param` line, and fails on any
ngspice error line in a block bench's log. The comparison lives in `benches/model_post.tcl`,
with tests in `tests/test_model_post.tcl`.
