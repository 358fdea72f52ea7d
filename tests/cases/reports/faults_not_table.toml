# faults_not_table.toml   faults given as a list of names

fault = ["first", "second", "third"]
