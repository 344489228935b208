"""Real-number model of rxfe and the extraction of its parameters."""
