* tt
