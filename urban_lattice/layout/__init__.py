# Magic layout writers
