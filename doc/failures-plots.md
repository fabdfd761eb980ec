## Datasheet plots

No design failure was met in the three plot runs (`make plots`, typical, biquad_hq extracted). Every run
tuned, trimmed and simulated on its first attempt.
