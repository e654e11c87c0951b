# UNMET: figures not yet met

The one list of figures Drokeep does not yet meet. CI prints it at the end of every run. A test may be
skipped only by naming a row of this table; nothing else is skipped.

| figure | target | measured | why |
|---|---|---|---|
