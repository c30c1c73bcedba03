Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second set of cases came from a later reading
of the plan and the specification. Each row below is a case that broke the
plan, worked through with the plan's own numbers. The status column says what
the schematic shows now and which run shows it. Figures are from the schematic
at tt unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
DR_ROWS
