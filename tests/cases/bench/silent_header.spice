* no models for the stand-in
