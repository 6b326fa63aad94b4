# Rione-trim measurement code
