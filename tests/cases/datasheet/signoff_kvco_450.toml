# Sign-off configuration that includes changed limits

include = "tests/cases/datasheet/limits_kvco_450.toml"
