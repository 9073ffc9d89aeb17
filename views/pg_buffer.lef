# pg_buffer abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_buffer
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 41.105 BY 37.2 ;
    PIN monb 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 2.65 1 2.95 ; 
        END 
    END monb 
    PIN start 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 40.105 3.35 41.105 3.65 ; 
        END 
    END start 
    PIN cal 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 40.105 4.05 41.105 4.35 ; 
        END 
    END cal 
    PIN bo 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 40.105 15.7 41.105 16 ; 
        END 
    END bo 
    PIN mid 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 16.86 17.1 40.625 17.4 ; 
        END 
    END mid 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 18.25 1 19.45 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0.6 1 1.8 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.05 2.45 29.38 2.71 ; 
            RECT 1.05 2.71 1.31 6.405 ; 
            RECT 1.05 6.405 29.38 6.665 ; 
            RECT 1.45 11.175 30.29 11.435 ; 
            RECT 1.45 11.435 1.71 17.13 ; 
            RECT 1.45 17.13 30.29 17.39 ; 
            RECT 1.585 3.555 1.795 3.935 ; 
            RECT 1.61 3.555 1.77 4.535 ; 
            RECT 1.61 20.1 1.87 24.05 ; 
            RECT 1.61 24.75 1.87 28.7 ; 
            RECT 1.865 2.55 2.025 3.175 ; 
            RECT 1.87 20.1 26.82 20.36 ; 
            RECT 1.87 23.79 26.82 24.05 ; 
            RECT 1.87 24.75 26.82 25.01 ; 
            RECT 1.87 28.44 26.82 28.7 ; 
            RECT 1.985 15.905 2.195 16.285 ; 
            RECT 2.01 14.305 2.17 16.285 ; 
            RECT 2.095 3.555 2.305 3.935 ; 
            RECT 2.12 3.555 2.28 4.535 ; 
            RECT 2.265 16.665 2.425 17.29 ; 
            RECT 2.41 4.96 4.03 5.17 ; 
            RECT 2.415 21.025 2.715 21.325 ; 
            RECT 2.415 21.025 26.275 21.325 ; 
            RECT 2.415 21.925 2.715 22.225 ; 
            RECT 2.415 22.825 2.715 23.125 ; 
            RECT 2.415 22.825 26.275 23.125 ; 
            RECT 2.415 25.675 2.715 25.975 ; 
            RECT 2.415 25.675 26.275 25.975 ; 
            RECT 2.415 26.575 2.715 26.875 ; 
            RECT 2.415 27.475 2.715 27.775 ; 
            RECT 2.415 27.475 26.275 27.775 ; 
            RECT 2.495 15.905 2.705 16.285 ; 
            RECT 2.52 14.305 2.68 16.285 ; 
            RECT 2.605 4.175 2.815 4.555 ; 
            RECT 2.63 3.575 2.79 4.555 ; 
            RECT 2.81 13.67 4.43 13.88 ; 
            RECT 3.005 14.285 3.215 14.665 ; 
            RECT 3.03 14.285 3.19 16.265 ; 
            RECT 3.115 3.555 3.325 3.935 ; 
            RECT 3.14 3.555 3.3 4.535 ; 
            RECT 3.515 15.905 3.725 16.285 ; 
            RECT 3.54 14.305 3.7 16.285 ; 
            RECT 3.625 4.175 3.835 4.555 ; 
            RECT 3.65 3.575 3.81 4.555 ; 
            RECT 4.025 14.285 4.235 14.665 ; 
            RECT 4.05 14.285 4.21 16.265 ; 
            RECT 4.135 3.555 4.345 3.935 ; 
            RECT 4.16 3.555 4.32 4.535 ; 
            RECT 4.415 2.55 4.575 3.175 ; 
            RECT 4.535 15.905 4.745 16.285 ; 
            RECT 4.56 14.305 4.72 16.285 ; 
            RECT 4.645 3.555 4.855 3.935 ; 
            RECT 4.67 3.555 4.83 4.535 ; 
            RECT 4.815 16.665 4.975 17.29 ; 
            RECT 5.045 15.905 5.255 16.285 ; 
            RECT 5.07 14.305 5.23 16.285 ; 
            RECT 5.77 3.555 5.98 3.935 ; 
            RECT 5.795 3.555 5.955 5.535 ; 
            RECT 6.05 2.55 6.21 3.175 ; 
            RECT 6.17 15.905 6.38 16.285 ; 
            RECT 6.195 12.305 6.355 16.285 ; 
            RECT 6.28 3.555 6.49 3.935 ; 
            RECT 6.305 3.555 6.465 5.535 ; 
            RECT 6.45 16.665 6.61 17.29 ; 
            RECT 6.595 2.94 10.255 3.15 ; 
            RECT 6.68 15.905 6.89 16.285 ; 
            RECT 6.705 12.305 6.865 16.285 ; 
            RECT 6.79 4.365 7 4.745 ; 
            RECT 6.815 3.575 6.975 5.535 ; 
            RECT 6.995 16.69 10.655 16.9 ; 
            RECT 7.105 5.96 9.745 6.17 ; 
            RECT 7.19 14.095 7.4 14.475 ; 
            RECT 7.215 12.305 7.375 16.265 ; 
            RECT 7.3 5.175 7.51 5.555 ; 
            RECT 7.325 3.575 7.485 5.555 ; 
            RECT 7.505 11.67 10.145 11.88 ; 
            RECT 7.7 12.285 7.91 12.665 ; 
            RECT 7.725 12.285 7.885 16.265 ; 
            RECT 7.81 4.365 8.02 4.745 ; 
            RECT 7.835 3.575 7.995 5.535 ; 
            RECT 8.21 14.095 8.42 14.475 ; 
            RECT 8.235 12.305 8.395 16.265 ; 
            RECT 8.32 3.555 8.53 3.935 ; 
            RECT 8.345 3.555 8.505 5.535 ; 
            RECT 8.72 15.905 8.93 16.285 ; 
            RECT 8.745 12.305 8.905 16.285 ; 
            RECT 8.83 4.365 9.04 4.745 ; 
            RECT 8.855 3.575 9.015 5.535 ; 
            RECT 9.23 14.095 9.44 14.475 ; 
            RECT 9.255 12.305 9.415 16.265 ; 
            RECT 9.34 5.175 9.55 5.555 ; 
            RECT 9.365 3.575 9.525 5.555 ; 
            RECT 9.74 12.285 9.95 12.665 ; 
            RECT 9.765 12.285 9.925 16.265 ; 
            RECT 9.85 4.365 10.06 4.745 ; 
            RECT 9.875 3.575 10.035 5.535 ; 
            RECT 10.25 14.095 10.46 14.475 ; 
            RECT 10.275 12.305 10.435 16.265 ; 
            RECT 10.36 3.555 10.57 3.935 ; 
            RECT 10.385 3.555 10.545 5.535 ; 
            RECT 10.64 2.55 10.8 3.175 ; 
            RECT 10.76 15.905 10.97 16.285 ; 
            RECT 10.785 12.305 10.945 16.285 ; 
            RECT 10.87 3.555 11.08 3.935 ; 
            RECT 10.895 3.555 11.055 5.535 ; 
            RECT 11.04 16.665 11.2 17.29 ; 
            RECT 11.27 15.905 11.48 16.285 ; 
            RECT 11.295 12.305 11.455 16.285 ; 
            RECT 11.995 3.555 12.205 3.935 ; 
            RECT 12.02 3.555 12.18 5.535 ; 
            RECT 12.275 2.55 12.435 3.175 ; 
            RECT 12.395 15.905 12.605 16.285 ; 
            RECT 12.42 12.305 12.58 16.285 ; 
            RECT 12.505 3.555 12.715 3.935 ; 
            RECT 12.53 3.555 12.69 5.535 ; 
            RECT 12.675 16.665 12.835 17.29 ; 
            RECT 12.82 5.96 14.44 6.17 ; 
            RECT 12.905 15.905 13.115 16.285 ; 
            RECT 12.93 12.305 13.09 16.285 ; 
            RECT 13.015 5.175 13.225 5.555 ; 
            RECT 13.04 3.575 13.2 5.555 ; 
            RECT 13.22 11.67 14.84 11.88 ; 
            RECT 13.415 12.285 13.625 12.665 ; 
            RECT 13.44 12.285 13.6 16.265 ; 
            RECT 13.525 3.555 13.735 3.935 ; 
            RECT 13.55 3.555 13.71 5.535 ; 
            RECT 13.925 15.905 14.135 16.285 ; 
            RECT 13.95 12.305 14.11 16.285 ; 
            RECT 14.035 5.175 14.245 5.555 ; 
            RECT 14.06 3.575 14.22 5.555 ; 
            RECT 14.185 20.36 14.505 21.185 ; 
            RECT 14.185 22.965 14.505 23.79 ; 
            RECT 14.185 25.01 14.505 25.835 ; 
            RECT 14.185 27.615 14.505 28.44 ; 
            RECT 14.435 12.285 14.645 12.665 ; 
            RECT 14.46 12.285 14.62 16.265 ; 
            RECT 14.545 3.555 14.755 3.935 ; 
            RECT 14.57 3.555 14.73 5.535 ; 
            RECT 14.825 2.55 14.985 3.175 ; 
            RECT 14.945 15.905 15.155 16.285 ; 
            RECT 14.97 12.305 15.13 16.285 ; 
            RECT 15.055 3.555 15.265 3.935 ; 
            RECT 15.08 3.555 15.24 5.535 ; 
            RECT 15.225 16.665 15.385 17.29 ; 
            RECT 15.455 15.905 15.665 16.285 ; 
            RECT 15.48 12.305 15.64 16.285 ; 
            RECT 16.58 15.905 16.79 16.285 ; 
            RECT 16.605 14.305 16.765 16.285 ; 
            RECT 16.69 3.555 16.9 3.935 ; 
            RECT 16.715 3.555 16.875 5.535 ; 
            RECT 16.86 16.665 17.02 17.29 ; 
            RECT 16.97 2.55 17.13 3.175 ; 
            RECT 17.09 15.905 17.3 16.285 ; 
            RECT 17.115 14.305 17.275 16.285 ; 
            RECT 17.2 3.555 17.41 3.935 ; 
            RECT 17.225 3.555 17.385 5.535 ; 
            RECT 17.405 13.67 19.025 13.88 ; 
            RECT 17.515 5.96 18.115 6.17 ; 
            RECT 17.6 14.285 17.81 14.665 ; 
            RECT 17.625 14.285 17.785 16.265 ; 
            RECT 17.71 5.175 17.92 5.555 ; 
            RECT 17.735 3.575 17.895 5.555 ; 
            RECT 18.11 15.905 18.32 16.285 ; 
            RECT 18.135 14.305 18.295 16.285 ; 
            RECT 18.22 3.555 18.43 3.935 ; 
            RECT 18.245 3.555 18.405 5.535 ; 
            RECT 18.5 2.55 18.66 3.175 ; 
            RECT 18.62 14.285 18.83 14.665 ; 
            RECT 18.645 14.285 18.805 16.265 ; 
            RECT 18.73 3.555 18.94 3.935 ; 
            RECT 18.755 3.555 18.915 5.535 ; 
            RECT 19.13 15.905 19.34 16.285 ; 
            RECT 19.155 14.305 19.315 16.285 ; 
            RECT 19.41 16.665 19.57 17.29 ; 
            RECT 19.64 15.905 19.85 16.285 ; 
            RECT 19.665 14.305 19.825 16.285 ; 
            RECT 20.365 3.555 20.575 3.935 ; 
            RECT 20.39 3.555 20.55 5.535 ; 
            RECT 20.645 2.55 20.805 3.175 ; 
            RECT 20.875 3.555 21.085 3.935 ; 
            RECT 20.9 3.555 21.06 5.535 ; 
            RECT 21.19 2.94 24.85 3.15 ; 
            RECT 21.385 4.365 21.595 4.745 ; 
            RECT 21.41 3.575 21.57 5.535 ; 
            RECT 21.7 5.96 24.34 6.17 ; 
            RECT 21.785 15.905 21.995 16.285 ; 
            RECT 21.81 14.305 21.97 16.285 ; 
            RECT 21.895 5.175 22.105 5.555 ; 
            RECT 21.92 3.575 22.08 5.555 ; 
            RECT 22.065 16.665 22.225 17.29 ; 
            RECT 22.295 15.905 22.505 16.285 ; 
            RECT 22.32 14.305 22.48 16.285 ; 
            RECT 22.405 4.365 22.615 4.745 ; 
            RECT 22.43 3.575 22.59 5.535 ; 
            RECT 22.61 13.67 24.23 13.88 ; 
            RECT 22.805 14.285 23.015 14.665 ; 
            RECT 22.83 14.285 22.99 16.265 ; 
            RECT 22.915 3.555 23.125 3.935 ; 
            RECT 22.94 3.555 23.1 5.535 ; 
            RECT 23.315 15.905 23.525 16.285 ; 
            RECT 23.34 14.305 23.5 16.285 ; 
            RECT 23.425 4.365 23.635 4.745 ; 
            RECT 23.45 3.575 23.61 5.535 ; 
            RECT 23.825 14.285 24.035 14.665 ; 
            RECT 23.85 14.285 24.01 16.265 ; 
            RECT 23.935 5.175 24.145 5.555 ; 
            RECT 23.96 3.575 24.12 5.555 ; 
            RECT 24.335 15.905 24.545 16.285 ; 
            RECT 24.36 14.305 24.52 16.285 ; 
            RECT 24.445 4.365 24.655 4.745 ; 
            RECT 24.47 3.575 24.63 5.535 ; 
            RECT 24.615 16.665 24.775 17.29 ; 
            RECT 24.845 15.905 25.055 16.285 ; 
            RECT 24.87 14.305 25.03 16.285 ; 
            RECT 24.955 3.555 25.165 3.935 ; 
            RECT 24.98 3.555 25.14 5.535 ; 
            RECT 25.235 2.55 25.395 3.175 ; 
            RECT 25.465 3.555 25.675 3.935 ; 
            RECT 25.49 3.555 25.65 5.535 ; 
            RECT 25.975 21.025 26.275 21.325 ; 
            RECT 25.975 21.925 26.275 22.225 ; 
            RECT 25.975 22.825 26.275 23.125 ; 
            RECT 25.975 25.675 26.275 25.975 ; 
            RECT 25.975 26.575 26.275 26.875 ; 
            RECT 25.975 27.475 26.275 27.775 ; 
            RECT 26.82 20.1 27.08 24.05 ; 
            RECT 26.82 24.75 27.08 28.7 ; 
            RECT 26.99 16.08 27.2 16.46 ; 
            RECT 27.015 15.2 27.175 16.46 ; 
            RECT 27.1 3.38 27.31 3.76 ; 
            RECT 27.125 3.38 27.285 4.095 ; 
            RECT 27.27 16.665 27.43 17.29 ; 
            RECT 27.38 2.55 27.54 3.175 ; 
            RECT 27.5 16.08 27.71 16.46 ; 
            RECT 27.525 15.2 27.685 16.46 ; 
            RECT 27.61 3.38 27.82 3.76 ; 
            RECT 27.635 3.38 27.795 4.095 ; 
            RECT 27.755 4.58 28.185 4.79 ; 
            RECT 27.815 14.46 28.415 14.67 ; 
            RECT 28.01 15.49 28.22 15.87 ; 
            RECT 28.035 15.2 28.195 16.16 ; 
            RECT 28.12 3.97 28.33 4.35 ; 
            RECT 28.145 3.635 28.305 4.35 ; 
            RECT 28.4 2.55 28.56 3.175 ; 
            RECT 28.52 16.08 28.73 16.46 ; 
            RECT 28.545 15.2 28.705 16.46 ; 
            RECT 28.63 3.97 28.84 4.35 ; 
            RECT 28.655 3.635 28.815 4.35 ; 
            RECT 28.665 16.69 29.095 16.9 ; 
            RECT 29.03 14.9 29.24 15.28 ; 
            RECT 29.055 14.9 29.215 16.16 ; 
            RECT 29.12 2.71 29.38 6.405 ; 
            RECT 29.31 16.665 29.47 17.29 ; 
            RECT 29.54 14.9 29.75 15.28 ; 
            RECT 29.565 14.9 29.725 16.16 ; 
            RECT 30.03 11.435 30.29 17.13 ; 
        LAYER Metal2 ;
            RECT 1.07 21.93 2.71 22.22 ; 
            RECT 1.07 26.58 2.71 26.87 ; 
            RECT 1.185 2.48 1.915 2.68 ; 
            RECT 1.4 2.48 1.7 2.68 ; 
            RECT 1.5 3.555 4.94 3.935 ; 
            RECT 1.5 4.175 4.94 4.555 ; 
            RECT 1.585 17.16 2.315 17.36 ; 
            RECT 1.64 23.185 1.84 23.915 ; 
            RECT 1.64 26.58 1.84 26.87 ; 
            RECT 1.64 27.835 1.84 28.565 ; 
            RECT 1.8 17.16 2.1 17.36 ; 
            RECT 1.9 14.285 5.34 14.665 ; 
            RECT 1.9 15.905 5.34 16.285 ; 
            RECT 2.41 21.93 2.71 22.22 ; 
            RECT 2.55 4.175 2.85 4.555 ; 
            RECT 2.855 4.965 3.585 5.165 ; 
            RECT 3.07 3.555 3.37 3.935 ; 
            RECT 3.07 4.965 3.37 5.165 ; 
            RECT 3.255 13.675 3.985 13.875 ; 
            RECT 3.47 15.905 3.77 16.285 ; 
            RECT 3.605 13.675 3.905 13.875 ; 
            RECT 4.15 14.285 4.45 14.665 ; 
            RECT 5.685 3.555 11.165 3.935 ; 
            RECT 5.685 4.365 11.165 4.745 ; 
            RECT 5.685 5.175 11.165 5.555 ; 
            RECT 6.085 12.285 11.565 12.665 ; 
            RECT 6.085 14.095 11.565 14.475 ; 
            RECT 6.085 15.905 11.565 16.285 ; 
            RECT 7.735 5.175 8.035 5.555 ; 
            RECT 7.735 12.285 8.035 12.665 ; 
            RECT 8.06 2.945 8.79 3.145 ; 
            RECT 8.06 2.945 9.39 3.145 ; 
            RECT 8.06 5.965 8.79 6.165 ; 
            RECT 8.135 15.905 8.435 16.285 ; 
            RECT 8.275 3.555 8.575 3.935 ; 
            RECT 8.275 5.965 8.575 6.165 ; 
            RECT 8.46 11.675 9.19 11.875 ; 
            RECT 8.46 11.675 10.09 11.875 ; 
            RECT 8.46 16.695 9.19 16.895 ; 
            RECT 8.675 16.695 8.975 16.895 ; 
            RECT 9.04 2.945 9.34 3.145 ; 
            RECT 9.74 11.675 10.04 11.875 ; 
            RECT 11.91 3.555 15.35 3.935 ; 
            RECT 11.91 5.175 15.35 5.555 ; 
            RECT 12.31 12.285 15.75 12.665 ; 
            RECT 12.31 15.905 15.75 16.285 ; 
            RECT 12.96 3.555 13.26 3.935 ; 
            RECT 13.265 5.965 13.995 6.165 ; 
            RECT 13.48 5.965 13.78 6.165 ; 
            RECT 13.665 11.675 14.395 11.875 ; 
            RECT 14.015 11.675 14.315 11.875 ; 
            RECT 14.56 5.175 14.86 5.555 ; 
            RECT 14.56 15.905 14.86 16.285 ; 
            RECT 15.16 12.285 15.46 12.665 ; 
            RECT 16.495 14.285 19.935 14.665 ; 
            RECT 16.495 15.905 19.935 16.285 ; 
            RECT 16.605 3.555 19.025 3.935 ; 
            RECT 16.605 5.175 19.025 5.555 ; 
            RECT 17.155 5.175 17.455 5.555 ; 
            RECT 17.45 5.965 18.18 6.165 ; 
            RECT 17.665 3.555 17.965 3.935 ; 
            RECT 17.665 5.965 17.965 6.165 ; 
            RECT 17.85 13.675 18.58 13.875 ; 
            RECT 18.065 15.905 18.365 16.285 ; 
            RECT 18.2 13.675 18.5 13.875 ; 
            RECT 18.745 14.285 19.045 14.665 ; 
            RECT 20.28 3.555 25.76 3.935 ; 
            RECT 20.28 4.365 25.76 4.745 ; 
            RECT 20.28 5.175 25.76 5.555 ; 
            RECT 21.7 14.285 25.14 14.665 ; 
            RECT 21.7 15.905 25.14 16.285 ; 
            RECT 22.33 5.175 22.63 5.555 ; 
            RECT 22.655 2.945 23.385 3.145 ; 
            RECT 22.655 2.945 23.985 3.145 ; 
            RECT 22.655 5.965 23.385 6.165 ; 
            RECT 22.85 14.285 23.15 14.665 ; 
            RECT 22.87 3.555 23.17 3.935 ; 
            RECT 22.87 5.965 23.17 6.165 ; 
            RECT 23.055 13.675 23.785 13.875 ; 
            RECT 23.27 15.905 23.57 16.285 ; 
            RECT 23.405 13.675 23.705 13.875 ; 
            RECT 23.635 2.945 23.935 3.145 ; 
            RECT 25.98 21.93 27.62 22.22 ; 
            RECT 25.98 26.58 27.62 26.87 ; 
            RECT 26.905 14.9 29.835 15.28 ; 
            RECT 26.905 14.9 30.135 15.28 ; 
            RECT 26.905 15.49 29.835 15.87 ; 
            RECT 26.905 16.08 29.835 16.46 ; 
            RECT 27.015 3.38 28.925 3.76 ; 
            RECT 27.015 3.97 28.925 4.35 ; 
            RECT 27.265 3.97 27.565 4.35 ; 
            RECT 27.32 21.93 40.625 22.22 ; 
            RECT 27.32 26.58 40.625 26.87 ; 
            RECT 27.605 4.585 28.335 4.785 ; 
            RECT 27.75 14.465 28.48 14.665 ; 
            RECT 27.75 14.465 28.78 14.665 ; 
            RECT 27.82 3.38 28.12 3.76 ; 
            RECT 27.82 4.585 28.12 4.785 ; 
            RECT 27.855 15.49 28.155 15.87 ; 
            RECT 28.22 16.08 28.52 16.46 ; 
            RECT 28.43 14.465 28.73 14.665 ; 
            RECT 28.515 16.695 29.245 16.895 ; 
            RECT 28.515 16.695 29.545 16.895 ; 
            RECT 29.195 16.695 29.495 16.895 ; 
            RECT 29.785 14.9 30.085 15.28 ; 
            RECT 40.325 21.93 40.625 22.22 ; 
            RECT 40.325 26.58 40.625 26.87 ; 
        LAYER Metal3 ;
            RECT 1.4 0.6 1.7 1.8 ; 
            RECT 1.4 0.6 1.7 2.68 ; 
            RECT 1.4 2.48 1.7 2.68 ; 
            RECT 1.57 26.51 1.91 26.94 ; 
            RECT 1.64 23.185 1.84 23.915 ; 
            RECT 1.64 27.835 1.84 28.565 ; 
            RECT 1.8 17.16 2.1 17.36 ; 
            RECT 1.8 17.16 2.1 19.45 ; 
            RECT 1.8 18.25 2.1 19.45 ; 
            RECT 2.005 2.65 2.305 2.95 ; 
            RECT 2.005 2.65 2.305 8.365 ; 
            RECT 2.005 8.065 2.305 8.365 ; 
            RECT 2.41 18.25 2.71 19.45 ; 
            RECT 2.41 18.25 2.71 22.22 ; 
            RECT 2.41 21.93 2.71 22.22 ; 
            RECT 2.55 4.175 2.85 4.555 ; 
            RECT 2.55 4.175 2.85 7.765 ; 
            RECT 2.55 7.465 2.85 7.765 ; 
            RECT 3.07 0.6 3.37 1.8 ; 
            RECT 3.07 0.6 3.37 3.935 ; 
            RECT 3.07 3.555 3.37 3.935 ; 
            RECT 3.07 4.965 3.37 5.165 ; 
            RECT 3.07 4.965 3.37 8.365 ; 
            RECT 3.07 8.065 3.37 8.365 ; 
            RECT 3.47 15.905 3.77 16.285 ; 
            RECT 3.47 15.905 3.77 19.45 ; 
            RECT 3.47 18.25 3.77 19.45 ; 
            RECT 3.605 8.065 3.905 8.365 ; 
            RECT 3.605 8.065 3.905 13.875 ; 
            RECT 3.605 13.675 3.905 13.875 ; 
            RECT 4.15 7.465 4.45 7.765 ; 
            RECT 4.15 7.465 4.45 14.665 ; 
            RECT 4.15 14.285 4.45 14.665 ; 
            RECT 7.735 5.175 8.035 5.555 ; 
            RECT 7.735 5.175 8.035 8.965 ; 
            RECT 7.735 8.665 8.035 8.965 ; 
            RECT 7.735 8.665 8.035 12.665 ; 
            RECT 7.735 12.285 8.035 12.665 ; 
            RECT 8.135 15.905 8.435 16.285 ; 
            RECT 8.135 15.905 8.435 19.45 ; 
            RECT 8.135 18.25 8.435 19.45 ; 
            RECT 8.275 0.6 8.575 1.8 ; 
            RECT 8.275 0.6 8.575 3.935 ; 
            RECT 8.275 3.555 8.575 3.935 ; 
            RECT 8.275 5.965 8.575 6.165 ; 
            RECT 8.275 5.965 8.575 7.765 ; 
            RECT 8.275 7.465 8.575 7.765 ; 
            RECT 8.675 9.865 8.975 10.165 ; 
            RECT 8.675 9.865 8.975 16.895 ; 
            RECT 8.675 16.695 8.975 16.895 ; 
            RECT 9.04 2.945 9.34 3.145 ; 
            RECT 9.04 2.945 9.34 8.365 ; 
            RECT 9.04 8.065 9.34 8.365 ; 
            RECT 9.74 7.465 10.04 7.765 ; 
            RECT 9.74 7.465 10.04 11.875 ; 
            RECT 9.74 11.675 10.04 11.875 ; 
            RECT 12.96 3.555 13.26 3.935 ; 
            RECT 12.96 3.555 13.26 9.565 ; 
            RECT 12.96 9.265 13.26 9.565 ; 
            RECT 13.48 5.965 13.78 6.165 ; 
            RECT 13.48 5.965 13.78 10.165 ; 
            RECT 13.48 9.865 13.78 10.165 ; 
            RECT 14.015 8.065 14.315 8.365 ; 
            RECT 14.015 8.065 14.315 11.875 ; 
            RECT 14.015 11.675 14.315 11.875 ; 
            RECT 14.56 5.175 14.86 5.555 ; 
            RECT 14.56 5.175 14.86 8.965 ; 
            RECT 14.56 8.665 14.86 8.965 ; 
            RECT 14.56 9.265 14.86 9.565 ; 
            RECT 14.56 9.265 14.86 16.285 ; 
            RECT 14.56 15.905 14.86 16.285 ; 
            RECT 15.16 8.665 15.46 8.965 ; 
            RECT 15.16 8.665 15.46 12.665 ; 
            RECT 15.16 12.285 15.46 12.665 ; 
            RECT 16.335 8.665 16.635 8.965 ; 
            RECT 16.335 8.665 16.635 16 ; 
            RECT 16.335 15.7 16.635 16 ; 
            RECT 16.86 9.265 17.16 9.565 ; 
            RECT 16.86 9.265 17.16 17.4 ; 
            RECT 16.86 17.1 17.16 17.4 ; 
            RECT 17.155 5.175 17.455 5.555 ; 
            RECT 17.155 5.175 17.455 8.365 ; 
            RECT 17.155 8.065 17.455 8.365 ; 
            RECT 17.665 0.6 17.965 1.8 ; 
            RECT 17.665 0.6 17.965 3.935 ; 
            RECT 17.665 3.555 17.965 3.935 ; 
            RECT 17.665 5.965 17.965 6.165 ; 
            RECT 17.665 5.965 17.965 10.165 ; 
            RECT 17.665 9.865 17.965 10.165 ; 
            RECT 18.065 15.905 18.365 16.285 ; 
            RECT 18.065 15.905 18.365 19.45 ; 
            RECT 18.065 18.25 18.365 19.45 ; 
            RECT 18.2 9.865 18.5 10.165 ; 
            RECT 18.2 9.865 18.5 13.875 ; 
            RECT 18.2 13.675 18.5 13.875 ; 
            RECT 18.745 8.065 19.045 8.365 ; 
            RECT 18.745 8.065 19.045 14.665 ; 
            RECT 18.745 14.285 19.045 14.665 ; 
            RECT 22.33 5.175 22.63 5.555 ; 
            RECT 22.33 5.175 22.63 10.165 ; 
            RECT 22.33 9.865 22.63 10.165 ; 
            RECT 22.85 9.865 23.15 10.165 ; 
            RECT 22.85 9.865 23.15 14.665 ; 
            RECT 22.85 14.285 23.15 14.665 ; 
            RECT 22.87 0.6 23.17 1.8 ; 
            RECT 22.87 0.6 23.17 3.935 ; 
            RECT 22.87 3.555 23.17 3.935 ; 
            RECT 22.87 5.965 23.17 6.165 ; 
            RECT 22.87 5.965 23.17 8.965 ; 
            RECT 22.87 8.665 23.17 8.965 ; 
            RECT 23.27 15.905 23.57 16.285 ; 
            RECT 23.27 15.905 23.57 19.45 ; 
            RECT 23.27 18.25 23.57 19.45 ; 
            RECT 23.405 8.665 23.705 8.965 ; 
            RECT 23.405 8.665 23.705 13.875 ; 
            RECT 23.405 13.675 23.705 13.875 ; 
            RECT 23.635 2.945 23.935 3.145 ; 
            RECT 23.635 2.945 23.935 7.765 ; 
            RECT 23.635 7.465 23.935 7.765 ; 
            RECT 24.905 3.35 25.205 3.65 ; 
            RECT 24.905 3.35 25.205 8.965 ; 
            RECT 24.905 8.665 25.205 8.965 ; 
            RECT 27.265 3.97 27.565 4.35 ; 
            RECT 27.265 3.97 27.565 7.765 ; 
            RECT 27.265 7.465 27.565 7.765 ; 
            RECT 27.82 0.6 28.12 1.8 ; 
            RECT 27.82 0.6 28.12 3.76 ; 
            RECT 27.82 3.38 28.12 3.76 ; 
            RECT 27.82 4.585 28.12 4.785 ; 
            RECT 27.82 4.585 28.12 8.365 ; 
            RECT 27.82 8.065 28.12 8.365 ; 
            RECT 27.855 9.865 28.155 10.165 ; 
            RECT 27.855 9.865 28.155 15.87 ; 
            RECT 27.855 15.49 28.155 15.87 ; 
            RECT 28.22 16.08 28.52 16.46 ; 
            RECT 28.22 16.08 28.52 19.45 ; 
            RECT 28.22 18.25 28.52 19.45 ; 
            RECT 28.43 7.465 28.73 7.765 ; 
            RECT 28.43 7.465 28.73 14.665 ; 
            RECT 28.43 14.465 28.73 14.665 ; 
            RECT 29.195 8.065 29.495 8.365 ; 
            RECT 29.195 8.065 29.495 16.895 ; 
            RECT 29.195 16.695 29.495 16.895 ; 
            RECT 29.785 7.465 30.085 7.765 ; 
            RECT 29.785 7.465 30.085 15.28 ; 
            RECT 29.785 14.9 30.085 15.28 ; 
            RECT 30.355 4.05 30.655 4.35 ; 
            RECT 30.355 4.05 30.655 8.365 ; 
            RECT 30.355 8.065 30.655 8.365 ; 
            RECT 40.325 17.1 40.625 17.4 ; 
            RECT 40.325 17.1 40.625 26.87 ; 
            RECT 40.325 17.97 40.625 19.23 ; 
            RECT 40.325 21.93 40.625 22.22 ; 
            RECT 40.325 26.58 40.625 26.87 ; 
        LAYER Metal4 ;
            RECT 0 0.6 1.3 1.8 ; 
            RECT 0 2.65 2.305 2.95 ; 
            RECT 0 7.465 10.69 7.765 ; 
            RECT 0 18.25 1.3 19.45 ; 
            RECT 1 0.6 30.55 1.8 ; 
            RECT 1 18.25 30.55 19.45 ; 
            RECT 1.355 8.065 5.485 8.365 ; 
            RECT 1.4 0.6 1.7 1.8 ; 
            RECT 1.57 26.51 1.91 26.94 ; 
            RECT 1.64 0.6 1.84 1.8 ; 
            RECT 1.64 23.185 1.84 23.915 ; 
            RECT 1.64 27.835 1.84 28.565 ; 
            RECT 1.8 18.25 2.1 19.45 ; 
            RECT 2.005 2.65 2.305 2.95 ; 
            RECT 2.005 8.065 2.305 8.365 ; 
            RECT 2.41 18.25 2.71 19.45 ; 
            RECT 2.55 7.465 2.85 7.765 ; 
            RECT 3.07 0.6 3.37 1.8 ; 
            RECT 3.07 8.065 3.37 8.365 ; 
            RECT 3.47 18.25 3.77 19.45 ; 
            RECT 3.605 8.065 3.905 8.365 ; 
            RECT 4.15 7.465 4.45 7.765 ; 
            RECT 4.185 8.665 17.25 8.965 ; 
            RECT 6.56 8.065 21.435 8.365 ; 
            RECT 6.96 9.865 31.335 10.165 ; 
            RECT 7.735 8.665 8.035 8.965 ; 
            RECT 8.135 18.25 8.435 19.45 ; 
            RECT 8.275 0.6 8.575 1.8 ; 
            RECT 8.275 7.465 8.575 7.765 ; 
            RECT 8.675 9.865 8.975 10.165 ; 
            RECT 9.04 8.065 9.34 8.365 ; 
            RECT 9.74 7.465 10.04 7.765 ; 
            RECT 10.41 9.265 17.25 9.565 ; 
            RECT 12.96 9.265 13.26 9.565 ; 
            RECT 13.48 9.865 13.78 10.165 ; 
            RECT 14.015 8.065 14.315 8.365 ; 
            RECT 14.56 8.665 14.86 8.965 ; 
            RECT 14.56 9.265 14.86 9.565 ; 
            RECT 15.16 8.665 15.46 8.965 ; 
            RECT 16.335 8.665 16.635 8.965 ; 
            RECT 16.335 15.7 16.635 16 ; 
            RECT 16.335 15.7 41.105 16 ; 
            RECT 16.86 9.265 17.16 9.565 ; 
            RECT 16.86 17.1 17.16 17.4 ; 
            RECT 17.155 8.065 17.455 8.365 ; 
            RECT 17.665 0.6 17.965 1.8 ; 
            RECT 17.665 9.865 17.965 10.165 ; 
            RECT 18.065 18.25 18.365 19.45 ; 
            RECT 18.2 9.865 18.5 10.165 ; 
            RECT 18.745 8.065 19.045 8.365 ; 
            RECT 21.155 7.465 31.335 7.765 ; 
            RECT 21.155 8.665 25.285 8.965 ; 
            RECT 22.33 9.865 22.63 10.165 ; 
            RECT 22.85 9.865 23.15 10.165 ; 
            RECT 22.87 0.6 23.17 1.8 ; 
            RECT 22.87 8.665 23.17 8.965 ; 
            RECT 23.27 18.25 23.57 19.45 ; 
            RECT 23.405 8.665 23.705 8.965 ; 
            RECT 23.635 7.465 23.935 7.765 ; 
            RECT 24.905 3.35 25.205 3.65 ; 
            RECT 24.905 3.35 41.105 3.65 ; 
            RECT 24.905 8.665 25.205 8.965 ; 
            RECT 26.105 8.065 30.745 8.365 ; 
            RECT 27.265 7.465 27.565 7.765 ; 
            RECT 27.82 0.6 28.12 1.8 ; 
            RECT 27.82 8.065 28.12 8.365 ; 
            RECT 27.855 9.865 28.155 10.165 ; 
            RECT 28.22 18.25 28.52 19.45 ; 
            RECT 28.43 7.465 28.73 7.765 ; 
            RECT 29.195 8.065 29.495 8.365 ; 
            RECT 29.785 7.465 30.085 7.765 ; 
            RECT 30.355 4.05 30.655 4.35 ; 
            RECT 30.355 4.05 41.105 4.35 ; 
            RECT 30.355 8.065 30.655 8.365 ; 
            RECT 40.325 17.1 40.625 17.4 ; 
            RECT 40.325 17.97 40.625 19.23 ; 
        LAYER Metal5 ;
            RECT 1.64 0 39.245 37.2 ; 
            RECT 1.64 0.6 1.84 1.8 ; 
            RECT 1.64 23.185 1.84 23.915 ; 
            RECT 1.64 26.58 1.84 26.87 ; 
            RECT 1.64 27.835 1.84 28.565 ; 
            RECT 39.845 17.97 41.105 19.23 ; 
            RECT 40.325 17.97 40.625 19.23 ; 
        LAYER TopMetal1 ;
            RECT 2.585 0.54 38.705 36.66 ; 
            RECT 38.7 17.78 41.105 19.42 ; 
            RECT 39.845 17.97 41.105 19.23 ; 
    END 
END pg_buffer 
END LIBRARY 

