Design review cases that held for the plan
==========================================

Cases from reviews of the plan that held when checked against the design. Each has a row in
``docs/review.md`` naming the test or run that shows it handled, and its status.

Second review (issue 4)
-----------------------

R2-1. Comparator offset under-budgeted at VOUT
   The comparator sees FB, a fraction of VOUT (58/85 at the 0.45 V tap, 43/85 at the 0.60 V
   tap), so an offset at FB appears at VOUT multiplied by 1.47 or 1.98. The plan budgeted a
   single factor of 1.5, which understates the 0.60 V range by a third. None of the locked rows
   sees it: mean_output runs without mismatch, comparator_offset judges the offset at FB, and the
   yield row covers the 0.45 V range only. The project therefore holds its own row,
   ``comp_offset_vout``: the comp bench refers its offset to VOUT through the tap ratio, and
   mean ± 3 sigma over 40 fixed-seed samples must stay within ±8 mV in both ranges at every
   corner (sigma at FB about 1.3 mV in the 0.60 V range). The first-cut comparator has sigma
   1.8 mV at slow and 2.8 mV at typical (comp, 40 samples); the second round (current-limited
   tail, wider pair) has 1.4-1.7 mV and reaches -13.4 mV at VOUT at typical in the 0.60 V range
   (clean-clone CI run of 2026-12-23), so the row is open and listed in ``signoff/pending``. The model's mismatch run in both ranges at every corner comes with the
   model (third step).
