# welkin-tline measurements
