# no class at all
