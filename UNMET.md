# Figures not yet met

Every figure the issues set that the library does not yet reach, with its target, the
value measured now and the test that measures it. `.ci/run` prints this file. No release
is cut while a row stands.

| figure | target | measured | test |
|---|---|---|---|
