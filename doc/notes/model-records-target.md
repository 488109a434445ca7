# Run name of the model-records target

The first `make model-records` at 132b609 ran its records and duty benches and then started itself again. The target passed the run name, which holds the command in backquotes, to `tools/model_records.py` inside double quotes, so the shell ran `make model-records` as a command substitution. The nested run emptied the records folder before it was stopped, and the tables were not written.

The recipe now quotes the name with single quotes, which the shell leaves alone (11bc02b). The records were then run again at 132b609 with the same command that the target gives, and the duty rows of the first run, complete and of the same commit, were kept for the duty plot.
