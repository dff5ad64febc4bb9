# Worst-case distance analysis
