# Lane measurements
