# A configuration for tests/test_plot_datasheet.py: the corner table and rows come from the included file.
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "model_access"
figure = "model.access_err_pct"
max = 15
unit = "%"
about = "model read access time against the transistors', absolute error"
