"""laurel-slope's sizing tool for the column slice of a hybrid CI/SS ADC in SKY130."""
__version__ = "0.1.0"
