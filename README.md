# cerqmix

Image-reject downconverter IP for a 915 MHz low-IF receiver on SKY130.
