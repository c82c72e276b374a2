* No models are needed by the controlled-source loop
.param sense = 1m
