# CI times

Times of `.ci/run` steps, with the number of cores of the machine that ran them.

| Run | Cores | Install | make check | Whole run |
|---|---|---|---|---|
