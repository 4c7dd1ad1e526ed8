# Datasheet test report

An own input of `tests/test_datasheet.py`, made from the report of a channel bench run
(`signoff run signoff/coast.toml --only spec` on the channel row, which gave `channel_loss` at every corner).
It was then edited by hand into the form of a whole run: `not_run` emptied, the verdict set to OPEN, and a
spec item, a `spec.ROW` figure and `spec/values.csv` lines added for every other locked row.

The added figures are typed from the results table of the README (the CI run of 667b5fd) so that the
datasheet reads like a real one, and `codes_within_reach` has made-up test values. They are test inputs,
not results. Two places carry a second printed value for the worst pick: `tap1_span` at tt_25c (150.2 mV
beside 137.3 mV) and `trim_step` at ss_0c (0.98 mV beside 1.15 mV). `offset_trimmed` fails with the
reason of `signoff/pending`, and `offset_trimmed_stretch` is noted as a stretch row.
