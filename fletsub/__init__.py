"""Design and measurement code of the fletsub ADC channel."""
