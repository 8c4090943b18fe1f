# Model: the offset search reports no offset for a slow trial at ss_cold

The first model_dnl run of two mismatch samples at ss_cold failed on sample 2, because bench/offset.spice printed 1000 mV. The bisection there narrows to about 5 uV, and at ss_cold one trial that close to the threshold did not settle to a clean 0 or 1 within 20 ns of the latch edge. The deck then prints 1000 mV, so that its own row (comparator_offset, at tt) fails. The search itself had ended at -6.5 mV, well inside its +-40 mV bounds.

A decision that slow lies within a few microvolts of the threshold, which is far below what the model can resolve. measure/model_params.py now takes the top plates of the deck's last trial when the search was left undecided, still fails a search that ended on a bound, and the bench prints `offset_undecided` beside the offset. The comparator_offset row and its deck are unchanged.
