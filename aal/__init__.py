"""Design scripts of the aalwaveletfilter IP."""
