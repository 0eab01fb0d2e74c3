# Testbenches
