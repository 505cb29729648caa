# Figures not yet met

The one list of targets the library does not meet yet. CI prints it on every run; nothing
else in the project may be skipped or marked as expected to fail. No release is cut while a
row stands here. Add a row when a figure is found short; delete it in the change that meets it.

| figure | target | measured | where it is checked | since |
|---|---|---|---|---|
