include = "tests/cases/loop_rows.toml"
