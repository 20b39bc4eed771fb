# no converter at all
