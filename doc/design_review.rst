dulfe: design-review table
==========================

The findings of the plan's review (DR1..DR11), of the review of the revision after the
first cut (DR12..DR16) and the revision's own items (AR1..AR7), as listed in the
architecture's "Revision after the first cut" and the design review of the plan. For each:
the case that fails, its severity, the fix or the reason for none, the test or run in this
project that covers it, and its status now. Every figure is from the schematic (no block
is drawn yet) and names its run; "CI run" is the `signoff run signoff/dulfe.toml` inside
`.ci/run` on a clean clone recorded in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 20 20 7 20 18 20

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - status now
@ROWS@
