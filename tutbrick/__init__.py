# Tutbrick
