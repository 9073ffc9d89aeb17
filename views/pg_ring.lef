# pg_ring abstract, written by uwb-pg (crates/uwb-pg)
MACRO pg_ring ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 78.39 BY 85.735 ;
    PIN start 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 39.745 30.07 40.045 85.02 ; 
        END 
    END start 
    PIN vctrl 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 35.545 11.44 35.845 66.33 ; 
        END 
    END vctrl 
    PIN mon 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 36.245 26.45 36.545 56.96 ; 
        END 
    END mon 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 1.4 2.005 2.9 55.19 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 3.3 3.905 4.8 60.205 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 5.25 21.23 35.095 21.49 ; 
            RECT 5.25 21.49 5.51 25.185 ; 
            RECT 5.25 25.185 35.095 25.445 ; 
            RECT 5.785 22.355 5.995 24.315 ; 
            RECT 7 21.33 7.16 21.955 ; 
            RECT 7.08 5.97 34.885 6.23 ; 
            RECT 7.08 6.23 7.34 11.925 ; 
            RECT 7.08 11.925 34.885 12.185 ; 
            RECT 7.08 13.705 34.885 13.965 ; 
            RECT 7.08 13.965 7.34 19.66 ; 
            RECT 7.08 19.66 34.885 19.92 ; 
            RECT 7.615 7.095 7.825 11.055 ; 
            RECT 7.615 14.83 7.825 18.79 ; 
            RECT 7.895 6.07 8.055 6.695 ; 
            RECT 7.895 13.805 8.055 14.43 ; 
            RECT 8.125 7.095 8.335 11.055 ; 
            RECT 8.125 14.83 8.335 18.79 ; 
            RECT 8.165 22.355 8.375 24.315 ; 
            RECT 8.44 11.48 33.52 11.69 ; 
            RECT 8.44 19.215 33.52 19.425 ; 
            RECT 8.48 24.74 31.86 24.95 ; 
            RECT 8.635 7.095 8.845 11.055 ; 
            RECT 8.635 14.83 8.845 18.79 ; 
            RECT 9.145 7.095 9.355 11.055 ; 
            RECT 9.145 14.83 9.355 18.79 ; 
            RECT 9.655 7.095 9.865 11.055 ; 
            RECT 9.655 14.83 9.865 18.79 ; 
            RECT 10.165 7.095 10.375 11.055 ; 
            RECT 10.165 14.83 10.375 18.79 ; 
            RECT 10.545 22.355 10.755 24.315 ; 
            RECT 10.675 7.095 10.885 11.055 ; 
            RECT 10.675 14.83 10.885 18.79 ; 
            RECT 11.185 7.095 11.395 11.055 ; 
            RECT 11.185 14.83 11.395 18.79 ; 
            RECT 11.695 7.095 11.905 11.055 ; 
            RECT 11.695 14.83 11.905 18.79 ; 
            RECT 12.205 7.095 12.415 11.055 ; 
            RECT 12.205 14.83 12.415 18.79 ; 
            RECT 12.715 7.095 12.925 11.055 ; 
            RECT 12.715 14.83 12.925 18.79 ; 
            RECT 12.925 22.355 13.135 24.315 ; 
            RECT 13.225 7.095 13.435 11.055 ; 
            RECT 13.225 14.83 13.435 18.79 ; 
            RECT 13.735 7.095 13.945 11.055 ; 
            RECT 13.735 14.83 13.945 18.79 ; 
            RECT 14.245 7.095 14.455 11.055 ; 
            RECT 14.245 14.83 14.455 18.79 ; 
            RECT 14.755 7.095 14.965 11.055 ; 
            RECT 14.755 14.83 14.965 18.79 ; 
            RECT 15.265 7.095 15.475 11.055 ; 
            RECT 15.265 14.83 15.475 18.79 ; 
            RECT 15.305 22.355 15.515 24.315 ; 
            RECT 15.775 7.095 15.985 11.055 ; 
            RECT 15.775 14.83 15.985 18.79 ; 
            RECT 16.285 7.095 16.495 11.055 ; 
            RECT 16.285 14.83 16.495 18.79 ; 
            RECT 16.795 7.095 17.005 11.055 ; 
            RECT 16.795 14.83 17.005 18.79 ; 
            RECT 17.305 7.095 17.515 11.055 ; 
            RECT 17.305 14.83 17.515 18.79 ; 
            RECT 17.49 43.655 35.095 43.915 ; 
            RECT 17.49 43.915 17.75 47.61 ; 
            RECT 17.49 47.61 35.095 47.87 ; 
            RECT 17.685 22.355 17.895 24.315 ; 
            RECT 17.815 7.095 18.025 11.055 ; 
            RECT 17.815 14.83 18.025 18.79 ; 
            RECT 18.025 44.78 18.235 46.74 ; 
            RECT 18.305 43.755 18.465 44.38 ; 
            RECT 18.325 7.095 18.535 11.055 ; 
            RECT 18.325 14.83 18.535 18.79 ; 
            RECT 18.535 44.78 18.745 46.74 ; 
            RECT 18.835 7.095 19.045 11.055 ; 
            RECT 18.835 14.83 19.045 18.79 ; 
            RECT 18.85 47.165 33.73 47.375 ; 
            RECT 19.045 44.78 19.255 46.74 ; 
            RECT 19.345 7.095 19.555 11.055 ; 
            RECT 19.345 14.83 19.555 18.79 ; 
            RECT 19.555 44.78 19.765 46.74 ; 
            RECT 19.855 7.095 20.065 11.055 ; 
            RECT 19.855 14.83 20.065 18.79 ; 
            RECT 20.065 22.355 20.275 24.315 ; 
            RECT 20.065 44.78 20.275 46.74 ; 
            RECT 20.365 7.095 20.575 11.055 ; 
            RECT 20.365 14.83 20.575 18.79 ; 
            RECT 20.575 44.78 20.785 46.74 ; 
            RECT 20.875 7.095 21.085 11.055 ; 
            RECT 20.875 14.83 21.085 18.79 ; 
            RECT 21.085 44.78 21.295 46.74 ; 
            RECT 21.385 7.095 21.595 11.055 ; 
            RECT 21.385 14.83 21.595 18.79 ; 
            RECT 21.595 44.78 21.805 46.74 ; 
            RECT 21.895 7.095 22.105 11.055 ; 
            RECT 21.895 14.83 22.105 18.79 ; 
            RECT 22.105 44.78 22.315 46.74 ; 
            RECT 22.405 7.095 22.615 11.055 ; 
            RECT 22.405 14.83 22.615 18.79 ; 
            RECT 22.445 22.355 22.655 24.315 ; 
            RECT 22.615 44.78 22.825 46.74 ; 
            RECT 22.915 7.095 23.125 11.055 ; 
            RECT 22.915 14.83 23.125 18.79 ; 
            RECT 23.125 44.78 23.335 46.74 ; 
            RECT 23.425 7.095 23.635 11.055 ; 
            RECT 23.425 14.83 23.635 18.79 ; 
            RECT 23.44 44.145 28.12 44.355 ; 
            RECT 23.635 44.78 23.845 46.74 ; 
            RECT 23.935 7.095 24.145 11.055 ; 
            RECT 23.935 14.83 24.145 18.79 ; 
            RECT 24.145 44.78 24.355 46.74 ; 
            RECT 24.445 7.095 24.655 11.055 ; 
            RECT 24.445 14.83 24.655 18.79 ; 
            RECT 24.655 44.78 24.865 46.74 ; 
            RECT 24.825 22.355 25.035 24.315 ; 
            RECT 24.955 7.095 25.165 11.055 ; 
            RECT 24.955 14.83 25.165 18.79 ; 
            RECT 25.165 44.78 25.375 46.74 ; 
            RECT 25.44 32.815 34.885 33.075 ; 
            RECT 25.44 33.075 25.7 36.77 ; 
            RECT 25.44 36.77 34.885 37.03 ; 
            RECT 25.44 49.18 34.885 49.44 ; 
            RECT 25.44 49.44 25.7 53.135 ; 
            RECT 25.44 53.135 34.885 53.395 ; 
            RECT 25.465 7.095 25.675 11.055 ; 
            RECT 25.465 14.83 25.675 18.79 ; 
            RECT 25.675 44.78 25.885 46.74 ; 
            RECT 25.975 7.095 26.185 11.055 ; 
            RECT 25.975 14.83 26.185 18.79 ; 
            RECT 25.975 33.94 26.185 35.9 ; 
            RECT 25.975 50.305 26.185 52.265 ; 
            RECT 26.185 44.78 26.395 46.74 ; 
            RECT 26.255 32.915 26.415 33.54 ; 
            RECT 26.255 49.28 26.415 49.905 ; 
            RECT 26.485 7.095 26.695 11.055 ; 
            RECT 26.485 14.83 26.695 18.79 ; 
            RECT 26.485 33.94 26.695 35.9 ; 
            RECT 26.485 50.305 26.695 52.265 ; 
            RECT 26.695 44.78 26.905 46.74 ; 
            RECT 26.8 36.325 33.52 36.535 ; 
            RECT 26.8 52.69 33.52 52.9 ; 
            RECT 26.995 7.095 27.205 11.055 ; 
            RECT 26.995 14.83 27.205 18.79 ; 
            RECT 26.995 33.94 27.205 35.9 ; 
            RECT 26.995 50.305 27.205 52.265 ; 
            RECT 27.205 22.355 27.415 24.315 ; 
            RECT 27.205 44.78 27.415 46.74 ; 
            RECT 27.505 7.095 27.715 11.055 ; 
            RECT 27.505 14.83 27.715 18.79 ; 
            RECT 27.505 33.94 27.715 35.9 ; 
            RECT 27.505 50.305 27.715 52.265 ; 
            RECT 27.69 38.34 35.095 38.6 ; 
            RECT 27.69 38.6 27.95 42.295 ; 
            RECT 27.69 42.295 35.095 42.555 ; 
            RECT 27.715 44.78 27.925 46.74 ; 
            RECT 28.015 7.095 28.225 11.055 ; 
            RECT 28.015 14.83 28.225 18.79 ; 
            RECT 28.015 33.94 28.225 35.9 ; 
            RECT 28.015 50.305 28.225 52.265 ; 
            RECT 28.225 39.465 28.435 41.425 ; 
            RECT 28.225 44.78 28.435 46.74 ; 
            RECT 28.505 38.44 28.665 39.065 ; 
            RECT 28.525 7.095 28.735 11.055 ; 
            RECT 28.525 14.83 28.735 18.79 ; 
            RECT 28.525 33.94 28.735 35.9 ; 
            RECT 28.525 50.305 28.735 52.265 ; 
            RECT 28.735 39.465 28.945 41.425 ; 
            RECT 28.735 44.78 28.945 46.74 ; 
            RECT 29.035 7.095 29.245 11.055 ; 
            RECT 29.035 14.83 29.245 18.79 ; 
            RECT 29.035 33.94 29.245 35.9 ; 
            RECT 29.035 50.305 29.245 52.265 ; 
            RECT 29.05 41.85 33.73 42.06 ; 
            RECT 29.245 39.465 29.455 41.425 ; 
            RECT 29.245 44.78 29.455 46.74 ; 
            RECT 29.545 7.095 29.755 11.055 ; 
            RECT 29.545 14.83 29.755 18.79 ; 
            RECT 29.545 33.94 29.755 35.9 ; 
            RECT 29.545 50.305 29.755 52.265 ; 
            RECT 29.585 22.355 29.795 24.315 ; 
            RECT 29.755 39.465 29.965 41.425 ; 
            RECT 29.755 44.78 29.965 46.74 ; 
            RECT 30.055 7.095 30.265 11.055 ; 
            RECT 30.055 14.83 30.265 18.79 ; 
            RECT 30.055 33.94 30.265 35.9 ; 
            RECT 30.055 50.305 30.265 52.265 ; 
            RECT 30.245 27.035 35.095 27.295 ; 
            RECT 30.245 27.295 30.505 31.245 ; 
            RECT 30.245 31.245 35.095 31.505 ; 
            RECT 30.245 59.93 35.095 60.19 ; 
            RECT 30.245 60.19 30.505 64.14 ; 
            RECT 30.245 64.14 35.095 64.4 ; 
            RECT 30.265 39.465 30.475 41.425 ; 
            RECT 30.265 44.78 30.475 46.74 ; 
            RECT 30.505 29.11 31.33 29.43 ; 
            RECT 30.505 62.005 31.33 62.325 ; 
            RECT 30.565 7.095 30.775 11.055 ; 
            RECT 30.565 14.83 30.775 18.79 ; 
            RECT 30.565 33.94 30.775 35.9 ; 
            RECT 30.565 50.305 30.775 52.265 ; 
            RECT 30.775 39.465 30.985 41.425 ; 
            RECT 30.775 44.78 30.985 46.74 ; 
            RECT 31.075 7.095 31.285 11.055 ; 
            RECT 31.075 14.83 31.285 18.79 ; 
            RECT 31.075 33.94 31.285 35.9 ; 
            RECT 31.075 50.305 31.285 52.265 ; 
            RECT 31.17 27.84 31.47 28.14 ; 
            RECT 31.17 27.84 31.47 30.7 ; 
            RECT 31.17 30.4 31.47 30.7 ; 
            RECT 31.17 60.735 31.47 61.035 ; 
            RECT 31.17 60.735 31.47 63.595 ; 
            RECT 31.17 63.295 31.47 63.595 ; 
            RECT 31.285 39.465 31.495 41.425 ; 
            RECT 31.285 44.78 31.495 46.74 ; 
            RECT 31.56 54.915 34.885 55.175 ; 
            RECT 31.56 55.175 31.82 57.87 ; 
            RECT 31.56 57.87 34.885 58.13 ; 
            RECT 31.585 7.095 31.795 11.055 ; 
            RECT 31.585 14.83 31.795 18.79 ; 
            RECT 31.585 33.94 31.795 35.9 ; 
            RECT 31.585 50.305 31.795 52.265 ; 
            RECT 31.795 39.465 32.005 41.425 ; 
            RECT 31.795 44.78 32.005 46.74 ; 
            RECT 31.965 22.355 32.175 24.315 ; 
            RECT 32.07 27.84 32.37 28.14 ; 
            RECT 32.07 30.4 32.37 30.7 ; 
            RECT 32.07 30.4 33.27 30.7 ; 
            RECT 32.07 60.735 32.37 61.035 ; 
            RECT 32.07 63.295 32.37 63.595 ; 
            RECT 32.07 63.295 33.27 63.595 ; 
            RECT 32.095 7.095 32.305 11.055 ; 
            RECT 32.095 14.83 32.305 18.79 ; 
            RECT 32.095 33.94 32.305 35.9 ; 
            RECT 32.095 50.305 32.305 52.265 ; 
            RECT 32.095 56.035 32.305 57.005 ; 
            RECT 32.305 39.465 32.515 41.425 ; 
            RECT 32.305 44.78 32.515 46.74 ; 
            RECT 32.375 55.015 32.535 55.64 ; 
            RECT 32.605 7.095 32.815 11.055 ; 
            RECT 32.605 14.83 32.815 18.79 ; 
            RECT 32.605 33.94 32.815 35.9 ; 
            RECT 32.605 50.305 32.815 52.265 ; 
            RECT 32.605 56.035 32.815 57.005 ; 
            RECT 32.815 39.465 33.025 41.425 ; 
            RECT 32.815 44.78 33.025 46.74 ; 
            RECT 32.92 57.425 33.52 57.635 ; 
            RECT 32.97 27.84 33.27 28.14 ; 
            RECT 32.97 30.4 33.27 30.7 ; 
            RECT 32.97 60.735 33.27 61.035 ; 
            RECT 32.97 63.295 33.27 63.595 ; 
            RECT 33.115 7.095 33.325 11.055 ; 
            RECT 33.115 14.83 33.325 18.79 ; 
            RECT 33.115 33.94 33.325 35.9 ; 
            RECT 33.115 50.305 33.325 52.265 ; 
            RECT 33.115 56.035 33.325 57.005 ; 
            RECT 33.18 21.33 33.34 21.955 ; 
            RECT 33.325 39.465 33.535 41.425 ; 
            RECT 33.325 44.78 33.535 46.74 ; 
            RECT 33.625 7.095 33.835 11.055 ; 
            RECT 33.625 14.83 33.835 18.79 ; 
            RECT 33.625 33.94 33.835 35.9 ; 
            RECT 33.625 50.305 33.835 52.265 ; 
            RECT 33.625 56.035 33.835 57.005 ; 
            RECT 33.835 39.465 34.045 41.425 ; 
            RECT 33.835 44.78 34.045 46.74 ; 
            RECT 33.87 27.84 34.17 28.14 ; 
            RECT 33.87 27.84 34.17 30.7 ; 
            RECT 33.87 30.4 34.17 30.7 ; 
            RECT 33.87 60.735 34.17 61.035 ; 
            RECT 33.87 60.735 34.17 63.595 ; 
            RECT 33.87 63.295 34.17 63.595 ; 
            RECT 33.905 6.07 34.065 6.695 ; 
            RECT 33.905 13.805 34.065 14.43 ; 
            RECT 33.905 32.915 34.065 33.54 ; 
            RECT 33.905 49.28 34.065 49.905 ; 
            RECT 33.905 55.015 34.065 55.64 ; 
            RECT 34.01 29.11 34.835 29.43 ; 
            RECT 34.01 62.005 34.835 62.325 ; 
            RECT 34.115 38.44 34.275 39.065 ; 
            RECT 34.115 43.755 34.275 44.38 ; 
            RECT 34.135 7.095 34.345 11.055 ; 
            RECT 34.135 14.83 34.345 18.79 ; 
            RECT 34.135 33.94 34.345 35.9 ; 
            RECT 34.135 50.305 34.345 52.265 ; 
            RECT 34.135 56.035 34.345 57.005 ; 
            RECT 34.345 22.355 34.555 24.315 ; 
            RECT 34.345 39.465 34.555 41.425 ; 
            RECT 34.345 44.78 34.555 46.74 ; 
            RECT 34.625 6.23 34.885 11.925 ; 
            RECT 34.625 13.965 34.885 19.66 ; 
            RECT 34.625 33.075 34.885 36.77 ; 
            RECT 34.625 49.44 34.885 53.135 ; 
            RECT 34.625 55.175 34.885 57.87 ; 
            RECT 34.835 21.49 35.095 25.185 ; 
            RECT 34.835 27.295 35.095 31.245 ; 
            RECT 34.835 38.6 35.095 42.295 ; 
            RECT 34.835 43.915 35.095 47.61 ; 
            RECT 34.835 60.19 35.095 64.14 ; 
            RECT 43.295 13.495 73.14 13.755 ; 
            RECT 43.295 13.755 43.555 17.45 ; 
            RECT 43.295 17.45 73.14 17.71 ; 
            RECT 43.295 24.045 48.72 24.305 ; 
            RECT 43.295 24.305 43.555 26.62 ; 
            RECT 43.295 26.62 48.72 26.88 ; 
            RECT 43.295 27.98 46.62 28.24 ; 
            RECT 43.295 28.24 43.555 30.555 ; 
            RECT 43.295 30.555 46.62 30.815 ; 
            RECT 43.295 51.985 50.7 52.245 ; 
            RECT 43.295 52.245 43.555 55.94 ; 
            RECT 43.295 55.94 50.7 56.2 ; 
            RECT 43.295 57.79 48.145 58.05 ; 
            RECT 43.295 58.05 43.555 62 ; 
            RECT 43.295 62 48.145 62.26 ; 
            RECT 43.505 5.97 71.31 6.23 ; 
            RECT 43.505 6.23 43.765 11.925 ; 
            RECT 43.505 11.925 71.31 12.185 ; 
            RECT 43.505 19.02 46.83 19.28 ; 
            RECT 43.505 19.28 43.765 22.475 ; 
            RECT 43.505 22.475 46.83 22.735 ; 
            RECT 43.505 46.46 52.95 46.72 ; 
            RECT 43.505 46.72 43.765 50.415 ; 
            RECT 43.505 50.415 52.95 50.675 ; 
            RECT 43.505 63.57 46.83 63.83 ; 
            RECT 43.505 63.83 43.765 66.525 ; 
            RECT 43.505 66.525 46.83 66.785 ; 
            RECT 43.505 82.64 46.83 82.9 ; 
            RECT 43.505 82.9 43.765 85.215 ; 
            RECT 43.505 85.215 46.83 85.475 ; 
            RECT 43.555 59.865 44.38 60.185 ; 
            RECT 43.835 14.62 44.045 16.58 ; 
            RECT 43.835 24.975 44.045 25.945 ; 
            RECT 43.835 28.91 44.045 29.88 ; 
            RECT 43.835 53.11 44.045 55.07 ; 
            RECT 44.045 7.095 44.255 11.055 ; 
            RECT 44.045 20.145 44.255 21.605 ; 
            RECT 44.045 47.585 44.255 49.545 ; 
            RECT 44.045 64.69 44.255 65.66 ; 
            RECT 44.045 83.57 44.255 84.54 ; 
            RECT 44.115 28.08 44.275 28.705 ; 
            RECT 44.115 52.085 44.275 52.71 ; 
            RECT 44.22 58.595 44.52 58.895 ; 
            RECT 44.22 58.595 44.52 61.455 ; 
            RECT 44.22 61.155 44.52 61.455 ; 
            RECT 44.325 6.07 44.485 6.695 ; 
            RECT 44.325 19.12 44.485 19.745 ; 
            RECT 44.325 46.56 44.485 47.185 ; 
            RECT 44.325 63.67 44.485 64.295 ; 
            RECT 44.325 82.74 44.485 83.365 ; 
            RECT 44.345 28.91 44.555 29.88 ; 
            RECT 44.345 53.11 44.555 55.07 ; 
            RECT 44.55 24.145 44.71 24.77 ; 
            RECT 44.555 7.095 44.765 11.055 ; 
            RECT 44.555 20.145 44.765 21.605 ; 
            RECT 44.555 47.585 44.765 49.545 ; 
            RECT 44.555 64.69 44.765 65.66 ; 
            RECT 44.555 83.57 44.765 84.54 ; 
            RECT 44.66 30.11 45.26 30.32 ; 
            RECT 44.66 55.495 49.34 55.705 ; 
            RECT 44.855 28.91 45.065 29.88 ; 
            RECT 44.855 53.11 45.065 55.07 ; 
            RECT 44.87 11.48 69.95 11.69 ; 
            RECT 44.87 22.03 45.47 22.24 ; 
            RECT 44.87 49.97 51.59 50.18 ; 
            RECT 44.87 66.08 45.47 66.29 ; 
            RECT 44.87 84.77 45.47 84.98 ; 
            RECT 45.05 13.595 45.21 14.22 ; 
            RECT 45.065 7.095 45.275 11.055 ; 
            RECT 45.065 20.145 45.275 21.605 ; 
            RECT 45.065 47.585 45.275 49.545 ; 
            RECT 45.065 64.69 45.275 65.66 ; 
            RECT 45.065 83.57 45.275 84.54 ; 
            RECT 45.12 58.595 45.42 58.895 ; 
            RECT 45.12 61.155 45.42 61.455 ; 
            RECT 45.12 61.155 46.32 61.455 ; 
            RECT 45.215 24.975 45.425 25.945 ; 
            RECT 45.365 28.91 45.575 29.88 ; 
            RECT 45.365 53.11 45.575 55.07 ; 
            RECT 45.54 26.175 46.48 26.385 ; 
            RECT 45.575 7.095 45.785 11.055 ; 
            RECT 45.575 20.145 45.785 21.605 ; 
            RECT 45.575 47.585 45.785 49.545 ; 
            RECT 45.575 64.69 45.785 65.66 ; 
            RECT 45.575 83.57 45.785 84.54 ; 
            RECT 45.645 28.08 45.805 28.705 ; 
            RECT 45.855 19.12 46.015 19.745 ; 
            RECT 45.855 63.67 46.015 64.295 ; 
            RECT 45.855 82.74 46.015 83.365 ; 
            RECT 45.875 28.91 46.085 29.88 ; 
            RECT 45.875 53.11 46.085 55.07 ; 
            RECT 46.02 58.595 46.32 58.895 ; 
            RECT 46.02 61.155 46.32 61.455 ; 
            RECT 46.085 7.095 46.295 11.055 ; 
            RECT 46.085 20.145 46.295 21.605 ; 
            RECT 46.085 47.585 46.295 49.545 ; 
            RECT 46.085 64.69 46.295 65.66 ; 
            RECT 46.085 83.57 46.295 84.54 ; 
            RECT 46.215 14.62 46.425 16.58 ; 
            RECT 46.36 28.24 46.62 30.555 ; 
            RECT 46.385 53.11 46.595 55.07 ; 
            RECT 46.53 17.005 69.91 17.215 ; 
            RECT 46.57 19.28 46.83 22.475 ; 
            RECT 46.57 63.83 46.83 66.525 ; 
            RECT 46.57 82.9 46.83 85.215 ; 
            RECT 46.595 7.095 46.805 11.055 ; 
            RECT 46.595 24.975 46.805 25.945 ; 
            RECT 46.595 47.585 46.805 49.545 ; 
            RECT 46.895 53.11 47.105 55.07 ; 
            RECT 46.92 58.595 47.22 58.895 ; 
            RECT 46.92 58.595 47.22 61.455 ; 
            RECT 46.92 61.155 47.22 61.455 ; 
            RECT 47.06 59.865 47.885 60.185 ; 
            RECT 47.105 7.095 47.315 11.055 ; 
            RECT 47.105 47.585 47.315 49.545 ; 
            RECT 47.31 24.145 47.47 24.77 ; 
            RECT 47.405 53.11 47.615 55.07 ; 
            RECT 47.615 7.095 47.825 11.055 ; 
            RECT 47.615 47.585 47.825 49.545 ; 
            RECT 47.885 58.05 48.145 62 ; 
            RECT 47.915 53.11 48.125 55.07 ; 
            RECT 47.975 24.975 48.185 25.945 ; 
            RECT 48.125 7.095 48.335 11.055 ; 
            RECT 48.125 47.585 48.335 49.545 ; 
            RECT 48.425 53.11 48.635 55.07 ; 
            RECT 48.46 24.305 48.72 26.62 ; 
            RECT 48.595 14.62 48.805 16.58 ; 
            RECT 48.635 7.095 48.845 11.055 ; 
            RECT 48.635 47.585 48.845 49.545 ; 
            RECT 48.935 53.11 49.145 55.07 ; 
            RECT 49.145 7.095 49.355 11.055 ; 
            RECT 49.145 47.585 49.355 49.545 ; 
            RECT 49.445 53.11 49.655 55.07 ; 
            RECT 49.655 7.095 49.865 11.055 ; 
            RECT 49.655 47.585 49.865 49.545 ; 
            RECT 49.725 52.085 49.885 52.71 ; 
            RECT 49.955 53.11 50.165 55.07 ; 
            RECT 50.165 7.095 50.375 11.055 ; 
            RECT 50.165 47.585 50.375 49.545 ; 
            RECT 50.44 52.245 50.7 55.94 ; 
            RECT 50.675 7.095 50.885 11.055 ; 
            RECT 50.675 47.585 50.885 49.545 ; 
            RECT 50.975 14.62 51.185 16.58 ; 
            RECT 51.185 7.095 51.395 11.055 ; 
            RECT 51.185 47.585 51.395 49.545 ; 
            RECT 51.695 7.095 51.905 11.055 ; 
            RECT 51.695 47.585 51.905 49.545 ; 
            RECT 51.975 46.56 52.135 47.185 ; 
            RECT 52.205 7.095 52.415 11.055 ; 
            RECT 52.205 47.585 52.415 49.545 ; 
            RECT 52.69 46.72 52.95 50.415 ; 
            RECT 52.715 7.095 52.925 11.055 ; 
            RECT 53.225 7.095 53.435 11.055 ; 
            RECT 53.355 14.62 53.565 16.58 ; 
            RECT 53.735 7.095 53.945 11.055 ; 
            RECT 54.245 7.095 54.455 11.055 ; 
            RECT 54.755 7.095 54.965 11.055 ; 
            RECT 55.265 7.095 55.475 11.055 ; 
            RECT 55.735 14.62 55.945 16.58 ; 
            RECT 55.775 7.095 55.985 11.055 ; 
            RECT 56.285 7.095 56.495 11.055 ; 
            RECT 56.795 7.095 57.005 11.055 ; 
            RECT 57.305 7.095 57.515 11.055 ; 
            RECT 57.815 7.095 58.025 11.055 ; 
            RECT 58.115 14.62 58.325 16.58 ; 
            RECT 58.325 7.095 58.535 11.055 ; 
            RECT 58.835 7.095 59.045 11.055 ; 
            RECT 59.345 7.095 59.555 11.055 ; 
            RECT 59.855 7.095 60.065 11.055 ; 
            RECT 60.365 7.095 60.575 11.055 ; 
            RECT 60.495 14.62 60.705 16.58 ; 
            RECT 60.875 7.095 61.085 11.055 ; 
            RECT 61.385 7.095 61.595 11.055 ; 
            RECT 61.895 7.095 62.105 11.055 ; 
            RECT 62.405 7.095 62.615 11.055 ; 
            RECT 62.875 14.62 63.085 16.58 ; 
            RECT 62.915 7.095 63.125 11.055 ; 
            RECT 63.425 7.095 63.635 11.055 ; 
            RECT 63.935 7.095 64.145 11.055 ; 
            RECT 64.445 7.095 64.655 11.055 ; 
            RECT 64.955 7.095 65.165 11.055 ; 
            RECT 65.255 14.62 65.465 16.58 ; 
            RECT 65.465 7.095 65.675 11.055 ; 
            RECT 65.975 7.095 66.185 11.055 ; 
            RECT 66.485 7.095 66.695 11.055 ; 
            RECT 66.995 7.095 67.205 11.055 ; 
            RECT 67.505 7.095 67.715 11.055 ; 
            RECT 67.635 14.62 67.845 16.58 ; 
            RECT 68.015 7.095 68.225 11.055 ; 
            RECT 68.525 7.095 68.735 11.055 ; 
            RECT 69.035 7.095 69.245 11.055 ; 
            RECT 69.545 7.095 69.755 11.055 ; 
            RECT 70.015 14.62 70.225 16.58 ; 
            RECT 70.055 7.095 70.265 11.055 ; 
            RECT 70.335 6.07 70.495 6.695 ; 
            RECT 70.565 7.095 70.775 11.055 ; 
            RECT 71.05 6.23 71.31 11.925 ; 
            RECT 71.23 13.595 71.39 14.22 ; 
            RECT 72.395 14.62 72.605 16.58 ; 
            RECT 72.88 13.755 73.14 17.45 ; 
        LAYER Metal2 ;
            RECT 0 9.18 33.41 9.56 ; 
            RECT 0 16.915 33.41 17.295 ; 
            RECT 0 24.745 20.535 24.945 ; 
            RECT 0 50.8 34.43 51.18 ; 
            RECT 1.4 6 7.945 6.2 ; 
            RECT 1.4 8.59 34.43 8.97 ; 
            RECT 1.4 13.735 7.945 13.935 ; 
            RECT 1.4 16.325 34.43 16.705 ; 
            RECT 1.4 32.845 26.305 33.045 ; 
            RECT 1.4 34.435 34.43 34.815 ; 
            RECT 1.4 49.21 26.305 49.41 ; 
            RECT 1.4 54.945 32.425 55.145 ; 
            RECT 3.3 21.26 6.115 21.46 ; 
            RECT 3.3 23.145 34.64 23.525 ; 
            RECT 3.3 27.065 31.11 27.265 ; 
            RECT 3.3 38.37 28.555 38.57 ; 
            RECT 3.3 39.96 34.64 40.34 ; 
            RECT 3.3 43.685 18.355 43.885 ; 
            RECT 3.3 44.98 34.64 45.36 ; 
            RECT 3.3 59.96 31.11 60.16 ; 
            RECT 5.235 23.145 34.64 23.525 ; 
            RECT 5.385 21.26 6.115 21.46 ; 
            RECT 7.065 8.59 34.43 8.97 ; 
            RECT 7.065 16.325 34.43 16.705 ; 
            RECT 7.215 6 7.945 6.2 ; 
            RECT 7.215 13.735 7.945 13.935 ; 
            RECT 8.55 9.18 33.41 9.56 ; 
            RECT 8.55 16.915 33.41 17.295 ; 
            RECT 17.475 44.98 34.64 45.36 ; 
            RECT 17.625 43.685 18.355 43.885 ; 
            RECT 18.96 45.57 33.62 45.95 ; 
            RECT 18.96 45.57 38.645 45.95 ; 
            RECT 19.805 24.745 20.535 24.945 ; 
            RECT 20.615 11.485 21.345 11.685 ; 
            RECT 20.615 11.485 35.845 11.685 ; 
            RECT 20.615 19.22 21.345 19.42 ; 
            RECT 20.615 19.22 35.845 19.42 ; 
            RECT 23.55 46.16 28.01 46.54 ; 
            RECT 23.55 46.16 39.345 46.54 ; 
            RECT 25.415 44.15 26.145 44.35 ; 
            RECT 25.415 44.15 36.545 44.35 ; 
            RECT 25.425 34.435 34.43 34.815 ; 
            RECT 25.575 32.845 26.305 33.045 ; 
            RECT 25.575 49.21 26.305 49.41 ; 
            RECT 25.89 50.8 34.43 51.18 ; 
            RECT 25.925 47.17 26.655 47.37 ; 
            RECT 25.925 47.17 40.045 47.37 ; 
            RECT 26.91 35.025 33.41 35.405 ; 
            RECT 26.91 35.025 36.545 35.405 ; 
            RECT 26.91 51.39 33.41 51.77 ; 
            RECT 26.91 51.39 39.345 51.77 ; 
            RECT 27.675 39.96 34.64 40.34 ; 
            RECT 27.825 38.37 28.555 38.57 ; 
            RECT 29.16 40.55 33.62 40.93 ; 
            RECT 29.16 40.55 36.545 40.93 ; 
            RECT 29.795 36.33 30.525 36.53 ; 
            RECT 29.795 36.33 37.945 36.53 ; 
            RECT 29.795 52.695 30.525 52.895 ; 
            RECT 29.795 52.695 36.545 52.895 ; 
            RECT 30.38 27.065 31.11 27.265 ; 
            RECT 30.38 59.96 31.11 60.16 ; 
            RECT 31.025 41.855 31.755 42.055 ; 
            RECT 31.025 41.855 37.945 42.055 ; 
            RECT 31.695 54.945 32.425 55.145 ; 
            RECT 32.01 56.035 34.43 56.415 ; 
            RECT 32.01 56.035 40.745 56.415 ; 
            RECT 32.075 26.495 32.365 28.135 ; 
            RECT 32.075 26.495 36.545 26.695 ; 
            RECT 32.075 59.39 32.365 61.03 ; 
            RECT 32.075 59.39 39.345 59.59 ; 
            RECT 32.855 57.43 33.585 57.63 ; 
            RECT 32.855 57.43 35.845 57.63 ; 
            RECT 32.975 27.845 33.265 29.485 ; 
            RECT 32.975 29.285 37.245 29.485 ; 
            RECT 32.975 60.74 33.265 62.38 ; 
            RECT 32.975 62.18 40.745 62.38 ; 
            RECT 33.03 56.625 33.41 57.005 ; 
            RECT 33.03 56.625 36.545 57.005 ; 
            RECT 43.295 32.915 43.585 33.58 ; 
            RECT 43.295 69.095 43.585 69.76 ; 
            RECT 43.75 15.41 73.155 15.79 ; 
            RECT 43.75 15.41 75.09 15.79 ; 
            RECT 43.75 25.565 45.51 25.945 ; 
            RECT 43.75 25.565 78.39 25.945 ; 
            RECT 43.75 28.91 46.635 29.29 ; 
            RECT 43.75 28.91 75.09 29.29 ; 
            RECT 43.75 53.605 50.715 53.985 ; 
            RECT 43.75 53.605 75.09 53.985 ; 
            RECT 43.925 31.96 44.215 32.625 ; 
            RECT 43.925 68.14 44.215 68.805 ; 
            RECT 43.96 8.59 71.325 8.97 ; 
            RECT 43.96 8.59 76.99 8.97 ; 
            RECT 43.96 20.39 46.845 20.77 ; 
            RECT 43.96 20.39 76.99 20.77 ; 
            RECT 43.96 48.08 52.5 48.46 ; 
            RECT 43.96 48.08 78.39 48.46 ; 
            RECT 43.96 64.69 46.38 65.07 ; 
            RECT 43.96 83.57 46.845 83.95 ; 
            RECT 43.96 83.57 76.99 83.95 ; 
            RECT 44.595 30.115 45.325 30.315 ; 
            RECT 44.77 29.5 45.15 29.88 ; 
            RECT 44.77 54.195 49.23 54.575 ; 
            RECT 44.805 22.035 45.535 22.235 ; 
            RECT 44.805 22.035 75.09 22.235 ; 
            RECT 44.805 66.085 45.535 66.285 ; 
            RECT 44.805 84.775 45.535 84.975 ; 
            RECT 44.98 9.18 69.84 9.56 ; 
            RECT 44.98 9.18 78.39 9.56 ; 
            RECT 44.98 20.98 45.36 21.36 ; 
            RECT 44.98 20.98 78.39 21.36 ; 
            RECT 44.98 48.67 51.48 49.05 ; 
            RECT 44.98 65.28 45.36 65.66 ; 
            RECT 44.98 84.16 45.36 84.54 ; 
            RECT 45.125 58.6 45.415 60.24 ; 
            RECT 45.645 26.18 46.375 26.38 ; 
            RECT 45.755 28.01 46.485 28.21 ; 
            RECT 45.755 28.01 75.09 28.21 ; 
            RECT 45.965 19.05 46.695 19.25 ; 
            RECT 45.965 19.05 76.99 19.25 ; 
            RECT 45.965 63.6 46.695 63.8 ; 
            RECT 45.965 63.6 76.99 63.8 ; 
            RECT 45.965 82.67 46.695 82.87 ; 
            RECT 45.965 82.67 76.99 82.87 ; 
            RECT 46.025 57.25 46.315 58.89 ; 
            RECT 46.51 24.975 48.27 25.355 ; 
            RECT 46.635 55.5 47.365 55.7 ; 
            RECT 47.28 57.82 48.01 58.02 ; 
            RECT 47.28 57.82 75.09 58.02 ; 
            RECT 47.855 24.075 48.585 24.275 ; 
            RECT 47.855 24.075 75.09 24.275 ; 
            RECT 47.865 49.975 48.595 50.175 ; 
            RECT 49.835 52.015 50.565 52.215 ; 
            RECT 49.835 52.015 75.09 52.215 ; 
            RECT 52.085 46.49 52.815 46.69 ; 
            RECT 52.085 46.49 76.99 46.69 ; 
            RECT 57.045 11.485 57.775 11.685 ; 
            RECT 57.855 17.01 58.585 17.21 ; 
            RECT 57.855 17.01 78.39 17.21 ; 
            RECT 70.445 6 71.175 6.2 ; 
            RECT 70.445 6 76.99 6.2 ; 
            RECT 72.275 13.525 73.005 13.725 ; 
            RECT 72.275 13.525 75.09 13.725 ; 
        LAYER Metal3 ;
            RECT 0 0.355 1 51.135 ; 
            RECT 36.945 29.24 37.245 32.205 ; 
            RECT 37.645 32.87 37.945 57.495 ; 
            RECT 38.345 45.615 38.645 46.215 ; 
            RECT 39.045 46.205 39.345 84.495 ; 
            RECT 40.445 56.08 40.745 62.425 ; 
            RECT 41.145 25.02 41.445 29.835 ; 
            RECT 41.845 59.995 42.145 65.615 ; 
            RECT 42.545 64.735 42.845 68.385 ; 
            RECT 43.245 32.82 43.635 33.63 ; 
            RECT 43.245 69 43.635 69.81 ; 
            RECT 43.295 32.915 44.02 33.115 ; 
            RECT 43.295 33.87 48.43 34.07 ; 
            RECT 43.295 69.095 44.02 69.295 ; 
            RECT 43.295 70.05 48.43 70.25 ; 
            RECT 43.875 31.865 44.265 32.675 ; 
            RECT 43.875 68.045 44.265 68.855 ; 
            RECT 43.925 31.96 44.65 32.16 ; 
            RECT 43.925 34.28 49.25 34.48 ; 
            RECT 43.925 68.14 44.65 68.34 ; 
            RECT 43.925 70.46 49.25 70.66 ; 
            RECT 43.96 64.78 44.685 64.98 ; 
            RECT 44.595 30.115 45.32 30.315 ; 
            RECT 44.77 29.59 45.495 29.79 ; 
            RECT 44.77 54.285 45.495 54.485 ; 
            RECT 44.805 66.085 45.53 66.285 ; 
            RECT 44.805 84.775 45.53 84.975 ; 
            RECT 44.98 48.76 45.705 48.96 ; 
            RECT 44.98 65.37 45.705 65.57 ; 
            RECT 44.98 84.25 45.705 84.45 ; 
            RECT 45.125 60.04 45.85 60.24 ; 
            RECT 45.645 26.18 46.37 26.38 ; 
            RECT 46.025 57.25 46.75 57.45 ; 
            RECT 46.51 25.065 47.235 25.265 ; 
            RECT 46.635 55.5 47.36 55.7 ; 
            RECT 47.865 49.975 48.59 50.175 ; 
            RECT 57.045 11.485 57.77 11.685 ; 
            RECT 73.59 3.905 75.09 58.065 ; 
            RECT 75.49 2.005 76.99 83.905 ; 
            RECT 77.39 0.355 78.39 48.415 ; 
        LAYER Metal4 ;
            RECT 0 0 78.39 1 ; 
            RECT 1.4 1.4 76.99 2.9 ; 
            RECT 3.3 3.3 75.09 4.8 ; 
            RECT 35.545 11.485 57.335 11.685 ; 
            RECT 35.545 26.18 45.935 26.38 ; 
            RECT 35.545 66.085 45.095 66.285 ; 
            RECT 36.945 31.96 44.215 32.16 ; 
            RECT 37.645 32.915 43.585 33.115 ; 
            RECT 37.645 48.76 45.27 48.96 ; 
            RECT 37.645 54.285 45.06 54.485 ; 
            RECT 37.645 57.25 46.315 57.45 ; 
            RECT 39.045 49.975 48.155 50.175 ; 
            RECT 39.045 55.5 46.925 55.7 ; 
            RECT 39.045 69.095 43.585 69.295 ; 
            RECT 39.045 84.25 45.27 84.45 ; 
            RECT 39.745 30.115 44.885 30.315 ; 
            RECT 39.745 84.775 45.095 84.975 ; 
            RECT 41.145 25.065 46.8 25.265 ; 
            RECT 41.145 29.59 45.06 29.79 ; 
            RECT 41.845 60.04 45.415 60.24 ; 
            RECT 41.845 65.37 45.27 65.57 ; 
            RECT 42.545 64.78 44.25 64.98 ; 
            RECT 42.545 68.14 44.215 68.34 ; 
            RECT 43.34 32.915 43.54 34.115 ; 
            RECT 43.34 69.095 43.54 70.295 ; 
            RECT 43.97 31.96 44.17 34.525 ; 
            RECT 43.97 68.14 44.17 70.705 ; 
            RECT 48.185 33.825 48.385 35.84 ; 
            RECT 48.185 70.005 48.385 72.02 ; 
            RECT 49.005 34.235 49.205 35.145 ; 
            RECT 49.005 70.415 49.205 71.325 ; 
        LAYER Metal5 ;
            RECT 44.505 35.55 53.705 45.2 ; 
            RECT 44.505 71.73 53.705 81.38 ; 
            RECT 48.795 34.69 49.415 35.31 ; 
            RECT 48.795 70.87 49.415 71.49 ; 
        LAYER TopMetal1 ;
            RECT 45.045 36.54 53.165 44.66 ; 
            RECT 45.045 72.72 53.165 80.84 ; 
            RECT 48.285 34.37 49.925 36.6 ; 
            RECT 48.285 70.55 49.925 72.78 ; 
    END 
END pg_ring 
END LIBRARY 

