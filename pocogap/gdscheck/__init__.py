# Own GDS checks of the built layouts, run in python3 with klayout.db
