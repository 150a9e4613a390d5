# armorlane link and channel models
