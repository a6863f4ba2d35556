# Bench post scripts
