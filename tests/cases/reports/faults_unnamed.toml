# faults_unnamed.toml   second [[fault]] entry with neither name nor patch

[[fault]]
name  = "first"
patch = "tests/faults/first.patch"
fails = "spec:drift"

[[fault]]
command = "make check"
says    = "refused"
