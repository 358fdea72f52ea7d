# faults_config.toml   three [[fault]] entries, one named by its patch only

[[fault]]
name  = "first"
patch = "tests/faults/first.patch"
fails = "spec:drift"

[[fault]]
patch = "tests/faults/second.patch"
fails = "spec:vref_27"

[[fault]]
name    = "third"
command = "make check"
says    = "refused"
