"""Error-correction model and measurement code of the ullsi modulator."""
