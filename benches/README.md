# Benches

ngspice decks with a title line, one for each bench of the plan, and their post scripts. None is written yet; the noisepar bench comes with the noise-parameter extraction.
