Records
=======

The macro wakes from power-down, and every macro bench finds its setting with a ``vtune`` staircase on
the master's frequency and one confirming settle before it holds vddm and runs AC. CI judges the rows
of the specification at the four corners. The runs kept here answer design questions that CI does not
run, each made once outside CI by its own make target from ``records/records.toml``.

Each section is written by its own script between two marker comments, so you can rerun one record
without touching the others.

.. begin settle comparison
.. end settle comparison
