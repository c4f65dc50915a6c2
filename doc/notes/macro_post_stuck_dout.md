# The planted DONE-latch fault voided the macro bench instead of failing it

In the full `signoff run`, tests/faults/done_latch_no_reset.patch is planted so that DONE is
never reset, SAE fires with START and no wordline rises. benches/macro_post.tcl then exited 1
with "no DOUT bit toggled in any read", so the run gave no value and the fault counted as not
caught, although the macro read nothing right.

The post script treated a train in which no DOUT bit toggles as an unreadable input and gave up,
taking bit_errors down with the access time that it could not measure.

The script still fails on unreadable inputs such as missing or garbled files and a short train,
but a train that it can read always gives bit_errors. access_ns and the swings are left out when
no read gives them, so their rows have no value and fail. On the fault run's own samples it now
prints bit_errors = 198, and 0 on the unplanted run. tests/test_macro_post.tcl has the
stuck-DOUT case.
