# faults_twice.toml   fault second named once by its patch, once outright

[[fault]]
name  = "first"
patch = "tests/faults/first.patch"
fails = "spec:drift"

[[fault]]
patch = "tests/faults/second.patch"
fails = "spec:vref_27"

[[fault]]
name  = "second"
patch = "tests/faults/other.patch"
fails = "spec:vref_27"
